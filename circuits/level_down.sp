* Level shifter, 5 V domain to vdd
.subckt level_down in out vdd vss

* thick-oxide input inverter
* Both gates see the full 0 to 5 V input. The PMOS is wide because at ss its gate drive on a 1.71 V
* supply is only a few hundred mV above threshold.
xin_p mid in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_n mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thin-oxide output inverter
xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends level_down
