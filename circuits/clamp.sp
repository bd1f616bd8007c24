* Coil clamp
.subckt clamp coil coil_rtn win0 win1 win2 win3 win4 win5 short rail_3v6 vss

* clamp with the cross-coupled pair, no supply
* 2 mm each for the 120 mA tank peak
xn_pair_coil coil coil_rtn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=200 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ 120 mA tank peak
xn_pair_rtn coil_rtn coil vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=200 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ 120 mA tank peak

* detect any window
* Only the falling edge of idle is timed, so the series pull-up is left slow.
xp_idle0 idle_0 win0 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ six in series reopen the return switch in a few ns
xp_idle1 idle_1 win1 idle_0 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ six in series reopen the return switch in a few ns
xp_idle2 idle_2 win2 idle_1 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ six in series reopen the return switch in a few ns
xp_idle3 idle_3 win3 idle_2 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ six in series reopen the return switch in a few ns
xp_idle4 idle_4 win4 idle_3 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ six in series reopen the return switch in a few ns
xp_idle5 idle win5 idle_4 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ six in series reopen the return switch in a few ns
xn_idle0 idle win0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ pulls the driver stage down in under 0.5 ns
xn_idle1 idle win1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ pulls the driver stage down in under 0.5 ns
xn_idle2 idle win2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ pulls the driver stage down in under 0.5 ns
xn_idle3 idle win3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ pulls the driver stage down in under 0.5 ns
xn_idle4 idle win4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ pulls the driver stage down in under 0.5 ns
xn_idle5 idle win5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ pulls the driver stage down in under 0.5 ns

* invert short
xp_short_b short_b short rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=8.0 as=8.0 pd=33.0 ps=33.0  $ drives the short switch's last stage, not timed
xn_short_b short_b short vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ drives the short switch's last stage, not timed

* detect coil_rtn at the end of its half-cycle
* The short is raised while coil_rtn is still high, so its return side must wait for coil_rtn to fall,
* or the tuning capacitor's whole charge would be dumped into the switch.
xp_rtn_low rtn_low coil_rtn rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ weak, so rtn_low rises only below about 0.9 V
xn_rtn_low rtn_low coil_rtn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ strong, sets the low threshold
xp_short_ret1 short_ret_b short rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ drives one pull-up gate pair
xp_short_ret2 short_ret_b rtn_low rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ drives one pull-up gate pair
xn_short_ret1 short_ret_b short short_ret_x vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ closes the return switch within a few ns of the threshold
xn_short_ret2 short_ret_x rtn_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ closes the return switch within a few ns of the threshold

* drive the return switch while a window is open or the shorted coil_rtn has fallen
* Both pull-ups are fed through a device gated by coil_rtn, so the return
* switch cannot close while coil_rtn carries the negative half-cycle. This
* also keeps it open when a testbench starts the tank with every gate at 0 V.
xp_ret_guard ret_supply coil_rtn rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=20 ad=10 as=10 pd=41 ps=41  $ twice the pull-up, so it costs under 1 ns
xp_ret_win ret_gate idle ret_supply rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=10 ad=10 as=10 pd=41 ps=41  $ closes the return switch with the rail switch
xp_ret_short ret_gate short_ret_b ret_supply rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=4 ad=10 as=10 pd=41 ps=41  $ closes 3 mm in about 10 ns
* The resistor slows the return switch's opening to about 50 ns after the
* rail switch opens, so that coil_rtn is held until the pair takes over.
xr_ret_hold ret_gate ret_slow vss sky130_fd_pr__res_high_po_0p35 l=7  $ 7.6 kOhm into the 5 pF gate
xn_ret_idle ret_slow idle ret_x vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 m=5 ad=10 as=10 pd=41 ps=41  $ opens it in under 1 ns on its own
xn_ret_short ret_x short_ret_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 m=5 ad=10 as=10 pd=41 ps=41  $ two in series open it in about 1 ns
* 3 mm for under 1 Ohm
xn_return coil_rtn ret_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=300 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ under 1 Ohm

* drive the short switch
xp_short short_gate short_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=10 ad=10 as=10 pd=41 ps=41  $ closes 3 mm in about 1 ns
xn_short_gate short_gate short_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 m=5 ad=10 as=10 pd=41 ps=41  $ opens 3 mm in about 1 ns
* 3 mm for under 1 Ohm
xn_short coil short_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=300 ad=5.0 as=5.0 pd=21.0 ps=21.0  $ under 1 Ohm
.ends clamp
