* Clocked comparator latch with valid output
.subckt strongarm inp inn clk below valid vdd vss

* clock inverter
* Minimum devices keep the clock pin near 3 fF, so the trapezoidal ringing that the bridge's edge
* leaves on the pin carries too little charge to hold the time step down.
xclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* tail switch
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 15 to 30 uA, outputs 1 V apart 20 to 80 ns after clk

* input pair, outp rises when inp is the lower input
* The pair drives the outputs directly, with no cross-coupled PMOS, so the outputs rise on the
* pair's own current and integrate the input difference for 10 to 40 ns before they regenerate.
xin_p outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 um^2 in weak inversion, its offset divided by the preamplifier's gain
xin_n outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair
xlat_np outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 4 ns regeneration time constant on 200 fF
xlat_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output capacitors
* A trapezoidal step longer than twice the regeneration time constant flips the outputs' difference,
* and at the whole-channel tolerances the simulator accepts such a step while the difference is
* small. The outputs therefore carry 200 fF. Latches that resolved within a few nanoseconds on 50 fF
* or less were flipped by single steps of 0.3 to 2.4 ns after the clock edge.
xcap_p outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_n outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reset resistors
* The outputs return to ground through 1 MOhm with a time constant of about 200 ns after clk
* falls, which costs no extra time points. They draw under 2 uA of the tail's current while clk is
* high.
xrst_p outp vss vss sky130_fd_pr__res_high_po_0p35 l=1060
xrst_n outn vss vss sky130_fd_pr__res_high_po_0p35 l=1060

* undecided detector
* undecided is pulled low only once outp and outn differ by a threshold, so a reset or a hang at
* the metastable point reads as no decision.
xund_p1 undecided_mid outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ low-Vt, still on with both outputs at the metastable point at ss
xund_p2 undecided outn undecided_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund_np undecided outp outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xund_nn undecided outn outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* valid latch, transparent while clk is high
* undecided rises 40 to 90 ns after clk falls, while the outputs decay, so the latch has closed by
* then.
xvalid_pass valid_store clk undecided vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, second gate on the clock pin
xvalid_p valid valid_store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xvalid_n valid valid_store vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low threshold, so the passed high flips it early
xvalid_keep_p valid_store valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, overridden through the pass switch
xvalid_keep_n valid_store valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* below latch
* Set and reset through gates only, so the stored answer never drives outp or outn. A hang leaves
* the old answer here, which valid marks as no decision.
xset above outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xreset below outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbelow_p below above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weaker than the set and reset switches
xbelow_n below above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xabove_p above below vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xabove_n above below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends strongarm
