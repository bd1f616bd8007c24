* Tap selector
.subckt tap_mux tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 out vdd vss

* rail_0v6 taps on thick oxide
* A stuck rail_0v6 fill can lift these taps to 1.95 V, past what a thin gate may see. The switches
* are narrow, because the preamplifier draws no current and a 14 um switch kicked tap_s0 by 2.9 mV
* when selected.
xs0 out sel0 tap_s0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0 out sel6 tap_b0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* service taps
xs1 tap_s1 sel1 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 tap_s2 sel2 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 tap_s3 sel3 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 tap_s4 sel4 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 tap_s5 sel5 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed taps
xb1 tap_b1 sel7 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 tap_b2 sel8 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 tap_b3 sel9 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4 tap_b4 sel10 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5 tap_b5 sel11 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tap_mux
