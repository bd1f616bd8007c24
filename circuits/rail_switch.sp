* Rail switch
.subckt rail_switch coil rail gate_n gate_p rail_3v6 vss

* Wells sit on rail_3v6 at every rail and need a guard ring in the layout,
* because their drain junctions are vertical PNP emitters into the substrate.
* 5 mm PMOS for under 3 Ohm at the 2.4 V rail, where the PMOS carries most
xp_pass coil gate_p rail rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=500 ad=5 as=5 pd=21 ps=21
* 2.5 mm NMOS for the low rails
xn_pass coil gate_n rail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=250 ad=5 as=5 pd=21 ps=21
.ends rail_switch
