* Rail switch driver for rail_0v6
.subckt switch_driver_0v6 arm arm_b sel dir dir_b out outb gate_n gate_p vmax rail_3v6 vss

* set on arm and sel when out differs from dir
* The stack returns to arm_b, so it cannot set while arm is low. The comparator
* input sits at the top because it arrives last.
xn_set_out latch_b out set_out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ the only load on out
xn_set_dir_b set_out dir_b set_sel vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.0 as=3.0 pd=13.0 ps=13.0  $ wider, makes up for arm_b's shifter
xn_set_outb latch_b outb set_outb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ the only load on outb
xn_set_dir set_outb dir set_sel vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.0 as=3.0 pd=13.0 ps=13.0  $ wider, makes up for arm_b's shifter
xn_set_sel set_sel sel arm_b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ carries the set and the keeper

* clear when arm or sel falls
xp_clear_arm latch_b arm rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ also clears at power-up
xp_clear_sel latch_b sel rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ as strong as the arm clear

* hold the latch
* The keeper's pull-down returns through sel to arm_b, so it lets go as soon
* as either falls and the clear devices never fight it.
xp_keep latch_b latch rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ weak, sets the out level at which the stack wins
xn_keep latch_b latch set_sel vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ weak, holds only a set latch
xp_latch latch latch_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ threshold of the former window inverter
xn_latch latch latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.0 as=3.0 pd=13.0 ps=13.0  $ threshold of the former window inverter

* time out after 0.76 us
* Fresh runs down into latch_b while the latch is set and recharges from it
* once the latch is cleared. A timed-out latch stays set, so fresh stays empty
* and the switch stays open with no current until arm or sel falls.
xr_shot latch_b fresh vss sky130_fd_pr__res_high_po_0p35 l=105  $ 0.12 MOhm
xc_shot fresh vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42  $ 3.6 pF

* gate the switch with the one-shot
xp_on_latch gate_n_b latch rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ opens the switch when the latch clears
xp_on_fresh gate_n_b fresh rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ weak, wins only once fresh nears the NMOS threshold
xn_on_latch gate_n_b latch on_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ fan-out of four into the gate_n stage
xn_on_fresh on_x fresh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=15.0 as=15.0 pd=61.0 ps=61.0  $ also carries gate_p's 10 pF

* drive gate_n
xp_gate_n gate_n gate_n_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=20.0 as=20.0 pd=81.0 ps=81.0  $ closes the 2.5 mm NMOS in about 2 ns
xn_gate_n gate_n gate_n_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=6.0 as=6.0 pd=25.0 ps=25.0  $ opens the NMOS in a few ns

* drive gate_p
* The pull-down shares the one-shot's device, so a time-out releases gate_p too.
xn_gate_p gate_p latch on_x vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=1 ad=12.0 as=12.0 pd=49.0 ps=49.0  $ closes the 5 mm PMOS in about 2 ns

* turn off to rail_3v6, then hand over to vmax
* The NMOS lifts gate_p from rail_3v6 and is off once gate_p passes rail_3v6.
* The vmax device has its well and its off level on vmax, so neither device
* leaks or forward-biases into rail_3v6 at the coil peaks.
xn_first rail_3v6 gate_n_b gate_p vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=10.0 as=10.0 pd=41.0 ps=41.0  $ lifts 10 pF past 2.5 V in a few ns
xp_hand gate_p hand vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ keeps gate_p within 30 mV of vmax at the coil's slope
xp_hand_off hand gate_n_b vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ shuts the vmax device before the pull-down starts, small for its leakage at the peaks
xn_hand_on hand gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.25 as=0.25 pd=2.0 ps=2.0  $ weak, hands over only once gate_p has risen
.ends switch_driver_0v6
