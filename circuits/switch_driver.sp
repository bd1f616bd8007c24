* Rail switch driver
.subckt switch_driver arm sel dir out outb gate_n gate_p window vmax rail_3v6 vss

* invert dir
xp_dir dir_b dir rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ drives two small gates, settles before arm
xn_dir dir_b dir vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ drives two small gates, settles before arm

* set on arm, sel and a fresh one-shot when out differs from dir
* The comparator input sits at the top of the stack because it arrives last.
xn_set_out latch_b out set_out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ the only load on out, kept near the old input
xn_set_dir_b set_out dir_b set_fresh vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ matches the stack
xn_set_outb latch_b outb set_outb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ the only load on outb, kept near the old input
xn_set_dir set_outb dir set_fresh vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ matches the stack
xn_set_fresh set_fresh fresh set_sel vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ five in series still beat the keeper in 0.3 ns
xn_set_sel set_sel sel set_arm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ five in series still beat the keeper in 0.3 ns
xn_set_arm set_arm arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ five in series still beat the keeper in 0.3 ns

* clear when arm or sel falls
xp_clear_arm latch_b arm rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ overrides the keeper, also clears at power-up
xp_clear_sel latch_b sel rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ overrides the keeper

* hold the window, forced low by a time-out
xp_window_timeout window_x timeout rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=8.0 as=8.0 pd=33.0 ps=33.0  $ two in series drive gate_p, gate_n and the clamp
xp_window window latch_b window_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=8.0 as=8.0 pd=33.0 ps=33.0  $ two in series drive gate_p, gate_n and the clamp
xn_window window latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.0 as=3.0 pd=13.0 ps=13.0  $ opens the switch through gate_p
xn_window_timeout window timeout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ time-out path, not timed
* The keeper is weak because set and clear both overdrive it.
xp_keep latch_b window rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ weak, loses to the set stack
xn_keep latch_b window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ weak, loses to either clear device

* time out after 1.2 us
* Fresh is recharged whenever arm or sel is low and runs down through the
* resistor only while the window is open. After a time-out it is held low, so
* the latch stays cleared until arm or sel falls and nothing draws current.
xp_fresh_arm fresh arm rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ recharges 3.6 pF within a clock period, beats the hold device
xp_fresh_sel fresh sel rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ recharges 3.6 pF within a clock period, beats the hold device
xc_shot fresh vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42  $ 3.6 pF
xr_shot fresh shot vss sky130_fd_pr__res_high_po_0p35 l=425  $ 0.4 MOhm takes fresh to the inverter threshold in 1.2 us
xn_shot shot window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ a few kOhm against 0.4 MOhm
xn_hold fresh timeout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.25 as=0.25 pd=2.0 ps=2.0  $ weak so the recharge wins
* long devices limit the crowbar current on the slow ramp
xp_timeout timeout fresh rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ long to limit crowbar current
xn_timeout timeout fresh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ long to limit crowbar current

* shift the window up to vmax
* The pull-up's gate must swing to vmax, which follows the coil above rail_3v6,
* or it would leak from vmax into gate_p while the switch is closed.
xn_shift shift window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ overpowers the cross-coupled PMOS at once
xn_shift_b shift_b gate_n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ overpowers the cross-coupled PMOS at once
xp_shift shift shift_b vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0  $ weak so either NMOS wins
xp_shift_b shift_b shift vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ weak so either NMOS wins, loads only one gate
xp_pull pull shift vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ shuts the gate_p pull-up before the pull-down has gone far
xn_pull pull shift vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=2.5 as=2.5 pd=11.0 ps=11.0  $ fan-out of four into the pull-up

* drive gate_p
* strong pull-down into the 5 mm PMOS gate
xp_gate_p gate_p pull vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=20.0 as=20.0 pd=81.0 ps=81.0  $ opens the PMOS in a few ns
xn_gate_p gate_p window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=1 ad=12.0 as=12.0 pd=49.0 ps=49.0  $ closes the 5 mm PMOS in about 2 ns

* drive gate_n
xp_gate_n1 gate_n1 window rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ fan-out of four into the last stage
xn_gate_n1 gate_n1 window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=2.5 as=2.5 pd=11.0 ps=11.0  $ fan-out of four into the last stage
* strong pull-up into the 2.5 mm NMOS gate
xp_gate_n gate_n gate_n1 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=20.0 as=20.0 pd=81.0 ps=81.0  $ closes the 2.5 mm NMOS in about 2 ns
xn_gate_n gate_n gate_n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=6.0 as=6.0 pd=25.0 ps=25.0  $ opens the NMOS in a few ns
.ends switch_driver
