* Level shifter, vdd to rail_3v6
.subckt level_up in out outb vdd rail_3v6 vss

* input inverter on vdd
xinp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled pair, outputs taken straight from its nodes
* 4 um pull-downs win against the 1 um loads with only vdd on their gates at ss
xpdn_set outb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn_reset out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 um loads pull a 50 fF next stage up in a few ns
xpup_a out outb rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpup_b outb out rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends level_up
