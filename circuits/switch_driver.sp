* Rail switch driver
.subckt switch_driver arm sel dir out outb gate_n gate_p window rail_3v6 vss

* combine arm and sel
xp_en_b_a en_b arm rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_en_b_b en_b sel rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_en_b_a en_b arm en_b_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_en_b_b en_b_x sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_en en en_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_en en en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xp_dir dir_b dir rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_dir dir_b dir vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0

* pick out or outb by dir
xp_pick_a pick_x out rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_pick_b pick_x dir_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_pick_c pick_b outb pick_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_pick_d pick_b dir pick_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_pick_a pick_b out pick_y vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_pick_b pick_y dir_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_pick_c pick_b outb pick_z vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_pick_d pick_z dir vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_pick pick pick_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_pick pick pick_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0

* gate set and clear
xp_set_b_a set_b en rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_set_b_b set_b pick rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_set_b_c set_b unblocked rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_set_b_a set_b en set_b_x vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7.0 ps=7.0
xn_set_b_b set_b_x pick set_b_y vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7.0 ps=7.0
xn_set_b_c set_b_y unblocked vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7.0 ps=7.0
xp_set set set_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_set set set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_clear_a clear en rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_clear_b clear timeout_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_clear_a clear en clear_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_clear_b clear_x timeout_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0

* hold the window, clear dominant
xp_q_a q_x clear rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_q_b q qb q_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_q_a q clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_q_b q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xp_qb_a qb_x set rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_qb_b qb q qb_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_qb_a qb set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_qb_b qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0

* time out after 1.2 us
* The RC draws current only while the latch is set. The discharge device
* empties it as soon as the latch clears, so every window gets the full time.
* 0.5 MOhm and 3.6 pF for 1.2 us at the inverter threshold
xr_shot q shot vss sky130_fd_pr__res_high_po_0p35 l=540
xc_shot shot vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xn_shot_reset shot qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
* long devices limit the crowbar current on the slow ramp
xp_shot timeout_b shot rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_shot timeout_b shot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xp_timeout timeout timeout_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_timeout timeout timeout_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0

* hold off after a time-out until arm or sel falls
xp_blocked_a blocked_x en_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_blocked_b blocked unblocked blocked_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_blocked_a blocked en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_blocked_b blocked unblocked vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xp_unblocked_a unblocked_x timeout rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_unblocked_b unblocked blocked unblocked_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_unblocked_a unblocked timeout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_unblocked_b unblocked blocked vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0

* buffer the window
xp_window window qb rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_window window qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0

* drive gate_n
xp_gate_n1 gate_n1 qb rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7.0 ps=7.0
xn_gate_n1 gate_n1 qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.75 as=0.75 pd=4.0 ps=4.0
xp_gate_n2 gate_n2 gate_n1 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0
xn_gate_n2 gate_n2 gate_n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=2.5 as=2.5 pd=11.0 ps=11.0
* strong pull-up into the 2.5 mm NMOS gate
xp_gate_n3 gate_n gate_n2 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=20.0 as=20.0 pd=81.0 ps=81.0
xn_gate_n3 gate_n gate_n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=6.0 as=6.0 pd=25.0 ps=25.0

* drive gate_p
xp_gate_p1 gate_p1 q rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7.0 ps=7.0
xn_gate_p1 gate_p1 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.75 as=0.75 pd=4.0 ps=4.0
xp_gate_p2 gate_p2 gate_p1 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=5.0 as=5.0 pd=21.0 ps=21.0
xn_gate_p2 gate_p2 gate_p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=2.5 as=2.5 pd=11.0 ps=11.0
* strong pull-down into the 5 mm PMOS gate
xp_gate_p3 gate_p gate_p2 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=20.0 as=20.0 pd=81.0 ps=81.0
xn_gate_p3 gate_p gate_p2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=1 ad=12.0 as=12.0 pd=49.0 ps=49.0
.ends switch_driver
