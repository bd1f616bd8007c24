* Rail switch gate supply
.subckt gate_supply coil rail_3v6 vmax vss

* compare the coil with rail_3v6
* Each input feeds a matched pair of long devices. The coil's pair is a diode
* stack that conducts only while the coil is above two thresholds, and the
* rail's pair copies its current, so nothing flows while the coil is low.
xp_sense sense sense coil vmax sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ long, about 1 uA at a 3.6 V coil
xn_sense sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ long, about 1 uA at a 3.6 V coil
xp_compare below sense rail_3v6 vmax sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ matches the coil's pair
xn_compare below sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ matches the coil's pair
* The phase-lead capacitor moves sense ahead of the coil by its slope, which cancels most of
* the comparator's 30 to 50 ns on both the rising and the falling coil.
xc_lead coil sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF on the stack's 0.1 MOhm

* square up on vmax
xp_above above below vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0  $ smallest load on the comparator
xn_above above below vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2.0 ps=2.0  $ smallest load on the comparator
xp_coil_gate coil_gate above vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ drives the coil pull-up and the last stage
xn_coil_gate coil_gate above vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.0 as=2.0 pd=9.0 ps=9.0  $ drives the coil pull-up and the last stage
xp_rail_gate rail_gate coil_gate vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=8.0 as=8.0 pd=33.0 ps=33.0  $ fan-out of about eight into the rail pull-up
xn_rail_gate rail_gate coil_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=4.0 as=4.0 pd=17.0 ps=17.0  $ fan-out of about eight into the rail pull-up

* pick the higher of coil and rail_3v6
* Both gates swing to vmax, so neither device conducts into rail_3v6 at the peaks.
xp_coil vmax coil_gate coil vmax sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=10 ad=5 as=5 pd=21 ps=21  $ keeps 70 pF within 30 mV of the coil's slope
xp_rail vmax rail_gate rail_3v6 vmax sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=20 ad=5 as=5 pd=21 ps=21  $ refills a turn-off's 5 pC within a few ns

* hold vmax
xc_hold vmax vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10  $ 18 pF
.ends gate_supply
