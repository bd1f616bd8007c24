* Rail switch gate supply
.subckt gate_supply coil rail_3v6 vmax vss

* pick the higher of coil and rail_3v6
xp_coil vmax rail_3v6 coil vmax sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=300 ad=5 as=5 pd=21 ps=21  $ 3 mm, because it follows the coil with under 0.8 V of drive and must outrun the off switches' leakage
xp_rail vmax coil rail_3v6 vmax sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=30 ad=5 as=5 pd=21 ps=21  $ recharges a turn-off from rail_3v6 at the low rails

* hold vmax
xc_hold vmax vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10  $ 18 pF, with the off gate_p nodes it holds a turn-off within 0.5 V
.ends gate_supply
