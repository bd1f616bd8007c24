* KIERS rail generator
.include clamp.sp
.include rail_switch.sp
.include switch_driver.sp
.include switch_driver_0v6.sp
.include gate_supply.sp
.include comparator.sp
.include ref_mux.sp
.include ladder.sp
.include tap_mux.sp
.include preamp.sp
.include strongarm.sp
.include level_up.sp
.include level_down.sp

.subckt kiers_rails coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref vdd vss
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11
+ latch_clk sense_enable ref_sel0 ref_sel1 ref_sel2 ref_sel3 ref_sel4 ref_sel5 arm dir short phase fire below valid

* coil clamp, return and short switches
xclamp coil coil_rtn gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5 short_h rail_3v6 vss clamp

* rail switches and their drivers
* Off switches hold gate_p at vmax, because the coil peaks above rail_3v6.
xsupply coil rail_3v6 vmax vss gate_supply
xsw0 coil rail_0v6 gate_n0 gate_p0 rail_3v6 vss rail_switch
xsw1 coil rail_1v2 gate_n1 gate_p1 rail_3v6 vss rail_switch
xsw2 coil rail_1v8 gate_n2 gate_p2 rail_3v6 vss rail_switch
xsw3 coil rail_2v4 gate_n3 gate_p3 rail_3v6 vss rail_switch
xsw4 coil rail_3v0 gate_n4 gate_p4 rail_3v6 vss rail_switch
xsw5 coil rail_3v6 gate_n5 gate_p5 rail_3v6 vss rail_switch
* rail_0v6's one-shot is shorter, because 1.2 us of tank current would lift rail_0v6 past 0.7 V if
* the clock stopped during its window, while its longest window is under 0.5 us.
xdrv0 arm_h armb_h sel_h0 dir_h dirb_h out outb gate_n0 gate_p0 vmax rail_3v6 vss switch_driver_0v6
xdrv1 arm_h armb_h sel_h1 dir_h dirb_h out outb gate_n1 gate_p1 vmax rail_3v6 vss switch_driver
xdrv2 arm_h armb_h sel_h2 dir_h dirb_h out outb gate_n2 gate_p2 vmax rail_3v6 vss switch_driver
xdrv3 arm_h armb_h sel_h3 dir_h dirb_h out outb gate_n3 gate_p3 vmax rail_3v6 vss switch_driver
xdrv4 arm_h armb_h sel_h4 dir_h dirb_h out outb gate_n4 gate_p4 vmax rail_3v6 vss switch_driver
xdrv5 arm_h armb_h sel_h5 dir_h dirb_h out outb gate_n5 gate_p5 vmax rail_3v6 vss switch_driver

* coil against the selected rail
xcmp coil ref out outb rail_3v6 vss comparator
xref rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 sel_h0 sel_h1 sel_h2 sel_h3 sel_h4 sel_h5
+ selb_h0 selb_h1 selb_h2 selb_h3 selb_h4 selb_h5 ref vss ref_mux

* rail measurement
xladder rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5
+ tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 vss ladder
xtap tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11
+ tap vdd vss tap_mux
xpre tap vref sense_enable pre_p pre_n vdd vss preamp
xlatch pre_p pre_n latch_clk below valid vdd vss strongarm

* commands up to rail_3v6
xup_sel0 ref_sel0 sel_h0 selb_h0 vdd rail_3v6 vss level_up
xup_sel1 ref_sel1 sel_h1 selb_h1 vdd rail_3v6 vss level_up
xup_sel2 ref_sel2 sel_h2 selb_h2 vdd rail_3v6 vss level_up
xup_sel3 ref_sel3 sel_h3 selb_h3 vdd rail_3v6 vss level_up
xup_sel4 ref_sel4 sel_h4 selb_h4 vdd rail_3v6 vss level_up
xup_sel5 ref_sel5 sel_h5 selb_h5 vdd rail_3v6 vss level_up
xup_arm arm arm_h armb_h vdd rail_3v6 vss level_up
xup_dir dir dir_h dirb_h vdd rail_3v6 vss level_up
xup_short short short_h shortb_h vdd rail_3v6 vss level_up

* coil phase and fire down to vdd
xdown_phase coil_rtn phase vdd vss level_down
xdown_fire out fire vdd vss level_down
.ends kiers_rails
