* KIERS stimulator channel
.include kiers_rails.sp
.include kiers_stim.sp

.subckt kiers_logic clk rst_n start polarity step_ticks0 step_ticks1 step_ticks2 step_ticks3 step_ticks4 step_ticks5 step_ticks6
+ step_ticks7 step_ticks8 step_ticks9 step_ticks10 step_ticks11 step_ticks12 step_ticks13 step_ticks14 step_ticks15
+ fire phase below valid tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10
+ tap_sel11 sense_enable latch_clk ref_sel0 ref_sel1 ref_sel2 ref_sel3 ref_sel4 ref_sel5 arm dir short
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6

* sequencer inputs, sampled at half of vdd
* One bridge a bit, because a 22-bit adc_bridge feeding d_cosim reads past its port array
* in ngspice 45 and crashes depending on the memory layout.
abridge_rst_n [rst_n] [d_rst_n] sequencer_in
abridge_start [start] [d_start] sequencer_in
abridge_polarity [polarity] [d_polarity] sequencer_in
abridge_step_ticks0 [step_ticks0] [d_st0] sequencer_in
abridge_step_ticks1 [step_ticks1] [d_st1] sequencer_in
abridge_step_ticks2 [step_ticks2] [d_st2] sequencer_in
abridge_step_ticks3 [step_ticks3] [d_st3] sequencer_in
abridge_step_ticks4 [step_ticks4] [d_st4] sequencer_in
abridge_step_ticks5 [step_ticks5] [d_st5] sequencer_in
abridge_step_ticks6 [step_ticks6] [d_st6] sequencer_in
abridge_step_ticks7 [step_ticks7] [d_st7] sequencer_in
abridge_step_ticks8 [step_ticks8] [d_st8] sequencer_in
abridge_step_ticks9 [step_ticks9] [d_st9] sequencer_in
abridge_step_ticks10 [step_ticks10] [d_st10] sequencer_in
abridge_step_ticks11 [step_ticks11] [d_st11] sequencer_in
abridge_step_ticks12 [step_ticks12] [d_st12] sequencer_in
abridge_step_ticks13 [step_ticks13] [d_st13] sequencer_in
abridge_step_ticks14 [step_ticks14] [d_st14] sequencer_in
abridge_step_ticks15 [step_ticks15] [d_st15] sequencer_in
abridge_fire [fire] [d_fire] sequencer_in
abridge_phase [phase] [d_phase] sequencer_in
abridge_below [below] [d_below] sequencer_in
abridge_valid [valid] [d_valid] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* sequencer through Icarus
asequencer [clk d_rst_n d_start d_polarity d_st0 d_st1 d_st2 d_st3 d_st4 d_st5 d_st6 d_st7 d_st8 d_st9
+ d_st10 d_st11 d_st12 d_st13 d_st14 d_st15 d_fire d_phase d_below d_valid]
+ [d_tap0 d_tap1 d_tap2 d_tap3 d_tap4 d_tap5 d_tap6 d_tap7 d_tap8 d_tap9 d_tap10 d_tap11 d_sense_enable d_latch_clk
+ d_ref0 d_ref1 d_ref2 d_ref3 d_ref4 d_ref5 d_arm d_dir d_short d_el0 d_el1 d_el2 d_el3 d_el4 d_el5 d_el6]
+ sequencer_model
* Outputs leave half a clock period after the rising edge. A deck whose time step never exceeds
* that delay never has to cut a step back behind the co-simulator, which cannot step back in time.
.model sequencer_model d_cosim simulation="ivlng" delay=50n sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* sequencer outputs, driven as sky130_fd_sc_hd buffers would
abridge_out [d_tap0 d_tap1 d_tap2 d_tap3 d_tap4 d_tap5 d_tap6 d_tap7 d_tap8 d_tap9 d_tap10 d_tap11 d_sense_enable d_latch_clk
+ d_ref0 d_ref1 d_ref2 d_ref3 d_ref4 d_ref5 d_arm d_dir d_short d_el0 d_el1 d_el2 d_el3 d_el4 d_el5 d_el6]
+ [b_tap0 b_tap1 b_tap2 b_tap3 b_tap4 b_tap5 b_tap6 b_tap7 b_tap8 b_tap9 b_tap10 b_tap11 b_sense_enable b_latch_clk
+ b_ref0 b_ref1 b_ref2 b_ref3 b_ref4 b_ref5 b_arm b_dir b_short b_el0 b_el1 b_el2 b_el3 b_el4 b_el5 b_el6]
+ sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
rtap0 b_tap0 tap_sel0 1k
rtap1 b_tap1 tap_sel1 1k
rtap2 b_tap2 tap_sel2 1k
rtap3 b_tap3 tap_sel3 1k
rtap4 b_tap4 tap_sel4 1k
rtap5 b_tap5 tap_sel5 1k
rtap6 b_tap6 tap_sel6 1k
rtap7 b_tap7 tap_sel7 1k
rtap8 b_tap8 tap_sel8 1k
rtap9 b_tap9 tap_sel9 1k
rtap10 b_tap10 tap_sel10 1k
rtap11 b_tap11 tap_sel11 1k
rsense_enable b_sense_enable sense_enable 1k
rlatch_clk b_latch_clk latch_clk 1k
rref0 b_ref0 ref_sel0 1k
rref1 b_ref1 ref_sel1 1k
rref2 b_ref2 ref_sel2 1k
rref3 b_ref3 ref_sel3 1k
rref4 b_ref4 ref_sel4 1k
rref5 b_ref5 ref_sel5 1k
rarm b_arm arm 1k
rdir b_dir dir 1k
rshort b_short short 1k
rel0 b_el0 el_sel0 1k
rel1 b_el1 el_sel1 1k
rel2 b_el2 el_sel2 1k
rel3 b_el3 el_sel3 1k
rel4 b_el4 el_sel4 1k
rel5 b_el5 el_sel5 1k
rel6 b_el6 el_sel6 1k
.ends kiers_logic

.subckt kiers coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd vss
+ clk rst_n start polarity step_ticks0 step_ticks1 step_ticks2 step_ticks3 step_ticks4 step_ticks5 step_ticks6
+ step_ticks7 step_ticks8 step_ticks9 step_ticks10 step_ticks11 step_ticks12 step_ticks13 step_ticks14 step_ticks15

xrails coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref vdd vss
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11
+ latch_clk sense_enable ref_sel0 ref_sel1 ref_sel2 ref_sel3 ref_sel4 ref_sel5 arm dir short phase fire below valid
+ kiers_rails
xstim rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6 vdd vss kiers_stim
xlogic clk rst_n start polarity step_ticks0 step_ticks1 step_ticks2 step_ticks3 step_ticks4 step_ticks5 step_ticks6
+ step_ticks7 step_ticks8 step_ticks9 step_ticks10 step_ticks11 step_ticks12 step_ticks13 step_ticks14 step_ticks15
+ fire phase below valid tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10
+ tap_sel11 sense_enable latch_clk ref_sel0 ref_sel1 ref_sel2 ref_sel3 ref_sel4 ref_sel5 arm dir short
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6 kiers_logic
.ends kiers

