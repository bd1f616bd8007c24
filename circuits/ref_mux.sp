* Reference rail selector
.subckt ref_mux rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 sel0 sel1 sel2 sel3 sel4 sel5
+ selb0 selb1 selb2 selb3 selb4 selb5 ref vss

* rail_0v6 gate
xn0 ref sel0 rail_0v6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/10 um keep the gate near 1 kOhm over 0.6 to 3.6 V
xp0 ref selb0 rail_0v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* rail_1v2 gate
xn1 ref sel1 rail_1v2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 ref selb1 rail_1v2 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* rail_1v8 gate
xn2 ref sel2 rail_1v8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 ref selb2 rail_1v8 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* rail_2v4 gate
xn3 ref sel3 rail_2v4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 ref selb3 rail_2v4 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* rail_3v0 gate
xn4 ref sel4 rail_3v0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 ref selb4 rail_3v0 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* rail_3v6 gate
xn5 ref sel5 rail_3v6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5 ref selb5 rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ref_mux
