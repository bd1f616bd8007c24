* Electrode switch
.subckt electrode_switch rail electrode on rail_3v6 vss

* gate drivers on rail_3v6, 8/4 um for a few ns into the pass gates
xdrvpp gate_p on rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdrvpn gate_p on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvnp gate_n gate_p rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdrvnn gate_n gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* transmission gate, NMOS bulk on vss and PMOS well on rail_3v6
* 60 um NMOS for the low positions
xpassn rail gate_n electrode vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=10.15 as=10.15 pd=62.03 ps=62.03
* 160 um PMOS for the 2.4 V position, where the NMOS is nearly off (73 Ohm at tt)
xpassp rail gate_p electrode rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=10 ad=25.52 as=25.52 pd=163.19 ps=163.19

.ends electrode_switch
