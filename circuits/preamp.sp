* Rail sense preamplifier
.subckt preamp inp inn enable outp outn vdd vss

* bias reference
* The bias resistor is fed from enable itself, so the block needs no inverted enable and draws no
* bias current while disabled. enable sources about 0.6 uA while high.
xbias_r0 enable bias_mid vss sky130_fd_pr__res_high_po_0p35 l=800
xbias_r1 bias_mid nbias vss sky130_fd_pr__res_high_po_0p35 l=800  $ 1.5 MOhm in all
xbias_start enable nbias sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ lifts nbias most of the way at once, since the resistor alone takes over 100 ns
xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ long, to stay in strong inversion at 0.6 uA
xbias_mirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate keeps pbias fast

* tail
xtail common pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58  $ 4.5 times the bias branch, about 2.5 uA

* input pair
* Low-Vt PMOS is the only pair with headroom at 0.6 V input whose gate charge hardly moves when
* the tail switches. An NMOS pair of the same area kicks the taps by about 3 mV.
xin_p outn inp common vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=12 as=17.6 pd=48 ps=72  $ 80 um^2 each for offset, weak inversion
xin_n outp inn common vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=12 as=17.6 pd=48 ps=72

* loads
* The cross-coupled pair cancels 85% of the diodes' conductance, which sets the gain at about 12,
* while the diodes hold the output common mode near 0.7 V.
xdiode_p outp outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so load mismatch adds little offset
xdiode_n outn outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_p outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=4 ad=0.25 as=0.25 pd=2.28 ps=2.28  $ 0.85 of the diode
xcross_n outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=4 ad=0.25 as=0.25 pd=2.28 ps=2.28

* output equalizer
* The cross-coupled loads hold the last answer on the outputs for microseconds after the tail stops,
* which biased the next decision by nearly 1 mV. The outputs are shorted as enable falls, while they
* still sit near 0.7 V, where a low-Vt PMOS with its gate at ground conducts.
xequal outp enable outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends preamp
