* StrongARM latch with valid output
.subckt strongarm inp inn clk below valid vdd vss

* clock inverter
* The weak, long pull-up delays the rise of clkb by about a nanosecond after clk falls, so both
* output latches close before the reset switches clear outp and outn.
xclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail switch
* The tail is starved on purpose. It keeps the input pair near weak inversion while the drains
* charge, so a few millivolts at the input become tens of millivolts before regeneration starts.
* With a wide tail, decisions within 1 mV of vref at the preamplifier's input were settled by the
* simulator's time step rather than by the input.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* Low-Vt, because the preamplifier's outputs sit near 0.7 V, where a standard PMOS has little drive at ss.
xin_p drain_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 um^2, its offset divided by the preamplifier's gain
xin_n drain_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair, outp rises when inp is the lower input
xlat_pp outp outn drain_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_pn outn outp drain_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_np outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output capacitors
* About 200 fF on each output slows regeneration to nanoseconds, which the whole-channel decks'
* tolerances still follow. Without them the latch regenerated faster than the time step grew and
* rang at its metastable point.
xcap_p outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_n outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reset switches
* The input pair's drains are cleared as well. Left floating, the side that lost was pulled to
* -0.9 V by the tail's fall and biased the next decision by about 1 mV.
xrst_dp drain_p clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrst_dn drain_n clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrst_op outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrst_on outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* undecided detector
* undecided is pulled low only once outp and outn differ by a threshold, so a reset or a hang at
* the metastable point reads as no decision.
xund_p1 undecided_mid outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ low-Vt, still on with both outputs at the metastable 0.8 V at ss
xund_p2 undecided outn undecided_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund_np undecided outp outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund_nn undecided outn outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* valid latch, transparent while clk is high
xvalid_pass valid_store clk undecided vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvalid_p valid valid_store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvalid_n valid valid_store vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low threshold, so the passed high flips it early
xvalid_keep_p valid_store valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, overridden through the pass switch
xvalid_keep_n valid_store valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* below latch
* Set and reset through gates only, so the stored answer never drives outp or outn. A hang leaves
* the old answer here, which valid marks as no decision.
xset above outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreset below outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbelow_p below above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weaker than the set and reset switches
xbelow_n below above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xabove_p above below vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xabove_n above below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends strongarm
