* Rail sense ladder
.subckt ladder rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5
+ tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 vss

* Every unit is two 0.69 um segments totalling 1272 um (600 kOhm), so each unit carries the same
* two heads and the service ratios hold over process and temperature. Only the bleed split moves.

* rail_0v6 bleed divider and service filter
xr0_0 rail_0v6 tap_b0 vss sky130_fd_pr__res_high_po_0p69 l=114.7  $ 1/11 of a unit puts tap_b0 60 mV above target
xr0_1 tap_b0 vss vss sky130_fd_pr__res_high_po_0p69 l=1157.3
xr0_f rail_0v6 tap_s0 vss sky130_fd_pr__res_high_po_0p69 l=211  $ 100 kOhm, carries no DC

* rail_1v2 divider
xr1_0 rail_1v2 n1_0 vss sky130_fd_pr__res_high_po_0p69 l=636
xr1_1 n1_0 tap_s1 vss sky130_fd_pr__res_high_po_0p69 l=636
xr1_2 tap_s1 tap_b1 vss sky130_fd_pr__res_high_po_0p69 l=59.6  $ 1/21 of a unit puts tap_b1 60 mV above target
xr1_3 tap_b1 vss vss sky130_fd_pr__res_high_po_0p69 l=1212.4

* rail_1v8 divider
xr2_0 rail_1v8 n2_0 vss sky130_fd_pr__res_high_po_0p69 l=636
xr2_1 n2_0 n2_1 vss sky130_fd_pr__res_high_po_0p69 l=636
xr2_2 n2_1 n2_2 vss sky130_fd_pr__res_high_po_0p69 l=636
xr2_3 n2_2 tap_s2 vss sky130_fd_pr__res_high_po_0p69 l=636
xr2_4 tap_s2 tap_b2 vss sky130_fd_pr__res_high_po_0p69 l=40.0  $ 1/31 of a unit puts tap_b2 60 mV above target
xr2_5 tap_b2 vss vss sky130_fd_pr__res_high_po_0p69 l=1232.0

* rail_2v4 divider
xr3_0 rail_2v4 n3_0 vss sky130_fd_pr__res_high_po_0p69 l=636
xr3_1 n3_0 n3_1 vss sky130_fd_pr__res_high_po_0p69 l=636
xr3_2 n3_1 n3_2 vss sky130_fd_pr__res_high_po_0p69 l=636
xr3_3 n3_2 n3_3 vss sky130_fd_pr__res_high_po_0p69 l=636
xr3_4 n3_3 n3_4 vss sky130_fd_pr__res_high_po_0p69 l=636
xr3_5 n3_4 tap_s3 vss sky130_fd_pr__res_high_po_0p69 l=636
xr3_6 tap_s3 tap_b3 vss sky130_fd_pr__res_high_po_0p69 l=30.0  $ 1/41 of a unit puts tap_b3 60 mV above target
xr3_7 tap_b3 vss vss sky130_fd_pr__res_high_po_0p69 l=1242.0

* rail_3v0 divider
xr4_0 rail_3v0 n4_0 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_1 n4_0 n4_1 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_2 n4_1 n4_2 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_3 n4_2 n4_3 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_4 n4_3 n4_4 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_5 n4_4 n4_5 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_6 n4_5 n4_6 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_7 n4_6 tap_s4 vss sky130_fd_pr__res_high_po_0p69 l=636
xr4_8 tap_s4 tap_b4 vss sky130_fd_pr__res_high_po_0p69 l=23.9  $ 1/51 of a unit puts tap_b4 60 mV above target
xr4_9 tap_b4 vss vss sky130_fd_pr__res_high_po_0p69 l=1248.1

* rail_3v6 divider
xr5_0 rail_3v6 n5_0 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_1 n5_0 n5_1 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_2 n5_1 n5_2 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_3 n5_2 n5_3 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_4 n5_3 n5_4 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_5 n5_4 n5_5 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_6 n5_5 n5_6 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_7 n5_6 n5_7 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_8 n5_7 n5_8 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_9 n5_8 tap_s5 vss sky130_fd_pr__res_high_po_0p69 l=636
xr5_10 tap_s5 tap_b5 vss sky130_fd_pr__res_high_po_0p69 l=19.8  $ 1/61 of a unit puts tap_b5 60 mV above target
xr5_11 tap_b5 vss vss sky130_fd_pr__res_high_po_0p69 l=1252.2

* hold capacitors, 8 pF each
xc_tap_s0 tap_s0 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_s1 tap_s1 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_s2 tap_s2 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_s3 tap_s3 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_s4 tap_s4 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_s5 tap_s5 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_b0 tap_b0 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_b1 tap_b1 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_b2 tap_b2 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_b3 tap_b3 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_b4 tap_b4 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_tap_b5 tap_b5 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
.ends ladder
