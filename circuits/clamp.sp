* Coil clamp
.subckt clamp coil coil_rtn win0 win1 win2 win3 win4 win5 short rail_3v6 vss

* clamp with the cross-coupled pair, no supply
* 2 mm each for the 120 mA tank peak
xn_pair_coil coil coil_rtn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=200 ad=5.0 as=5.0 pd=21.0 ps=21.0
xn_pair_rtn coil_rtn coil vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=200 ad=5.0 as=5.0 pd=21.0 ps=21.0

* detect any window or short
xp_nor_a0 nor_a_x win0 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_nor_a1 nor_a_y win1 nor_a_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_nor_a2 nor_a_z win2 nor_a_y rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_nor_a3 nor_a win3 nor_a_z rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_nor_a0 nor_a win0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_nor_a1 nor_a win1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_nor_a2 nor_a win2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_nor_a3 nor_a win3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xp_nor_b0 nor_b_x win4 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_nor_b1 nor_b_y win5 nor_b_x rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_nor_b2 nor_b short nor_b_y rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_nor_b0 nor_b win4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_nor_b1 nor_b win5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xn_nor_b2 nor_b short vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xp_any_a any nor_a rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xp_any_b any nor_b rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_any_a any nor_a any_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xn_any_b any_x nor_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0

* drive the return switch
xp_ret1 ret1 any rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_ret1 ret1 any vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_ret2 ret2 ret1 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=8.0 as=8.0 pd=33.0 ps=33.0
xn_ret2 ret2 ret1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0
xp_ret3 ret3 ret2 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=3 ad=10 as=10 pd=41 ps=41
xn_ret3 ret3 ret2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=15.0 as=15.0 pd=61.0 ps=61.0
xp_ret4 ret_gate ret3 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=10 ad=10 as=10 pd=41 ps=41
xn_ret4 ret_gate ret3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 m=5 ad=10 as=10 pd=41 ps=41
* 3 mm for under 1 Ohm
xn_return coil_rtn ret_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=300 ad=5.0 as=5.0 pd=21.0 ps=21.0

* drive the short switch
xp_sh1 sh1 short rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0
xn_sh1 sh1 short vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0
xp_sh2 sh2 sh1 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=8.0 as=8.0 pd=33.0 ps=33.0
xn_sh2 sh2 sh1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0
xp_sh3 sh3 sh2 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=3 ad=10 as=10 pd=41 ps=41
xn_sh3 sh3 sh2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=15.0 as=15.0 pd=61.0 ps=61.0
xp_sh4 short_gate sh3 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 m=10 ad=10 as=10 pd=41 ps=41
xn_sh4 short_gate sh3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 m=5 ad=10 as=10 pd=41 ps=41
* 3 mm for under 1 Ohm
xn_short coil short_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=300 ad=5.0 as=5.0 pd=21.0 ps=21.0
.ends clamp
