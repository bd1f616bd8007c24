* Predictive rail comparator
.subckt comparator coil ref out outb rail_3v6 vss

* divide the coil, with lead
* The divider takes 0.3 of the input and 0.28 of rail_3v6 (14:15:10 of one 66 um unit),
* which keeps rail_3v6's own crossing fast enough with rail_3v6 at 3.0 V during start-up.
xr_coil_in coil coil_div vss sky130_fd_pr__res_high_po_0p69 l=924  $ 131 kOhm at the node, so 20 fF of wiring moves turn-on by under 3.5 ns
xr_coil_up rail_3v6 coil_div vss sky130_fd_pr__res_high_po_0p69 l=990  $ 15 units, 0.28 of rail_3v6
xr_coil_dn coil_div vss vss sky130_fd_pr__res_high_po_0p69 l=660  $ 10 units
* The phase-lead capacitor is fed through its own resistor, so the fast rise of the coil as the clamp
* lets go does not fire rail_1v2 early.
xr_lead coil lead vss sky130_fd_pr__res_high_po_0p69 l=317  $ 150 kOhm, 33 ns with the phase-lead capacitor
xc_lead lead coil_div sky130_fd_pr__cap_mim_m3_1 w=9 l=11.8  $ 218 fF centres the extracted turn-on over the corners

* divide the reference
* Same ratios on a 120 um unit. It keeps the higher impedance, which saves 2 uA, because
* ref is steady while the coil crosses it.
xr_ref_in ref ref_div vss sky130_fd_pr__res_high_po_0p69 l=1680  $ 14 units, 238 kOhm at the node
xr_ref_up rail_3v6 ref_div vss sky130_fd_pr__res_high_po_0p69 l=1800  $ 15 units
xr_ref_dn ref_div vss vss sky130_fd_pr__res_high_po_0p69 l=1200  $ 10 units

* compare in the Bazes amplifier
* 25 um^2 input devices for offset under 6 mV at 3 sigma
xp_tail tail_p tail_gate rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=1 as=1 pd=5 ps=5
xp_coil bias coil_div tail_p tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2.5 nf=1 ad=5 as=5 pd=21 ps=21
xp_ref amp ref_div tail_p tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2.5 nf=1 ad=5 as=5 pd=21 ps=21
xn_coil bias coil_div tail_n vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2.5 nf=1 ad=5 as=5 pd=21 ps=21
xn_ref amp ref_div tail_n vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2.5 nf=1 ad=5 as=5 pd=21 ps=21
xn_tail tail_n tail_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* metal strap to the tail gates, where comparator_loop opens the loop
rstrap bias tail_gate sky130_fd_pr__res_generic_m1 w=0.5 l=5
* 33 fF on the bias node for 60 deg of self-bias loop margin
xc_bias bias vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* load amp onto bias
* The load holds the first stage's gain to about 8 with its pole near 3 MHz, so amp follows a slow
* crossing near rail_3v6 instead of integrating it from its rail up to the next threshold.
xr_load amp bias vss sky130_fd_pr__res_high_po_0p69 l=396  $ six 66 um units, about 190 kOhm

* second Bazes stage, amp against bias
* Its balance is bias's own level, so no inverter threshold adds to the first stage's offset, and its
* gain of about 140 leaves inv1 little to resolve.
xp_tail2 tail_p2 tail_gate2 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3 ps=3 
xp_amp2 bias2 amp tail_p2 tail_p2 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xp_bias2 amp2 bias tail_p2 tail_p2 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xn_amp2 bias2 amp tail_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xn_bias2 amp2 bias tail_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xn_tail2 tail_n2 tail_gate2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.25 as=0.25 pd=2 ps=2
rstrap2 bias2 tail_gate2 sky130_fd_pr__res_generic_m1 w=0.5 l=5
xc_bias2 bias2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 18 fF for 60 deg of margin

* square up out and outb
* long first stage to limit crowbar current while amp2 sits near its balance
xp_inv1 amp_b amp2 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5
xn_inv1 amp_b amp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xp_inv2 out amp_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xn_inv2 out amp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xp_inv3 outb out rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xn_inv3 outb out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
.ends comparator
