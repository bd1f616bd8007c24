* Electrode switch
.subckt electrode_switch rail electrode gate_n gate_p rail_3v6 vss

* transmission gate, NMOS bulk on vss and PMOS well on rail_3v6
* Its level shifter drives both gates straight. The electrode steps every few milliseconds, so an
* edge of tens of nanoseconds costs nothing, and buffers would add four devices a position to every
* time point of the whole-channel decks.
* 60 um NMOS for the low positions
xpassn rail gate_n electrode vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=10.15 as=10.15 pd=62.03 ps=62.03
* 160 um PMOS for the 2.4 V position, where the NMOS is nearly off (73 Ohm at tt)
xpassp rail gate_p electrode rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=10 ad=25.52 as=25.52 pd=163.19 ps=163.19

.ends electrode_switch
