KIERS off rail switches at the coil peaks
.include ../circuits/clamp.sp
.include ../circuits/gate_supply.sp
.include ../circuits/rail_switch.sp
.include ../circuits/switch_driver.sp
.include ../circuits/level_up.sp

.param vdd=1.8 vcoil=5.0

* logic supply
vvdd vdd 0 {vdd}

* coil tank, started at the negative peak
vemf emf coil_rtn sin(0 {vcoil/20} 125k 0 0 0)
lcoil emf coil_loss 47u
rcoil coil_loss coil 1.85
ctune coil coil_rtn 34.5n
vrtn coil_rtn clamp_rtn 0

* rail capacitors, each switch returned through its own probe
crail_0v6 rail_0v6 0 1u
crail_1v2 rail_1v2 0 1u
crail_1v8 rail_1v8 0 1u
crail_2v4 rail_2v4 0 1u
crail_3v0 rail_3v0 0 1u
crail_3v6 rail_3v6 0 1u
vprobe0 switch_0v6 rail_0v6 0
vprobe1 switch_1v2 rail_1v2 0
vprobe2 switch_1v8 rail_1v8 0
vprobe3 switch_2v4 rail_2v4 0
vprobe4 switch_3v0 rail_3v0 0
vprobe5 switch_3v6 rail_3v6 0
* the six wells share one probe, so the well-diode charge is printed too
vwell well rail_3v6 0

* clamp, gate supply, switches and drivers as in the rail generator
xclamp coil clamp_rtn gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5 short_h rail_3v6 0 clamp
xsupply coil rail_3v6 vmax 0 gate_supply
xsw0 coil switch_0v6 gate_n0 gate_p0 well 0 rail_switch
xsw1 coil switch_1v2 gate_n1 gate_p1 well 0 rail_switch
xsw2 coil switch_1v8 gate_n2 gate_p2 well 0 rail_switch
xsw3 coil switch_2v4 gate_n3 gate_p3 well 0 rail_switch
xsw4 coil switch_3v0 gate_n4 gate_p4 well 0 rail_switch
xsw5 coil switch_3v6 gate_n5 gate_p5 well 0 rail_switch
xdrv0 arm_h armb_h sel_h dir_h dirb_h out outb gate_n0 gate_p0 vmax rail_3v6 0 switch_driver
xdrv1 arm_h armb_h sel_h dir_h dirb_h out outb gate_n1 gate_p1 vmax rail_3v6 0 switch_driver
xdrv2 arm_h armb_h sel_h dir_h dirb_h out outb gate_n2 gate_p2 vmax rail_3v6 0 switch_driver
xdrv3 arm_h armb_h sel_h dir_h dirb_h out outb gate_n3 gate_p3 vmax rail_3v6 0 switch_driver
xdrv4 arm_h armb_h sel_h dir_h dirb_h out outb gate_n4 gate_p4 vmax rail_3v6 0 switch_driver
xdrv5 arm_h armb_h sel_h dir_h dirb_h out outb gate_n5 gate_p5 vmax rail_3v6 0 switch_driver

* commands low through 1 kOhm and the channel's own shifters
* Every rail is deselected at once, because no service runs here.
varm arm_source 0 0
rarm arm_source arm 1k
vdir dir_source 0 0
rdir dir_source dir 1k
vsel sel_source 0 0
rsel sel_source sel 1k
vshort short_source 0 0
rshort short_source short 1k
xup_arm arm arm_h armb_h vdd rail_3v6 0 level_up
xup_dir dir dir_h dirb_h vdd rail_3v6 0 level_up
xup_sel sel sel_h selb_h vdd rail_3v6 0 level_up
xup_short short short_h shortb_h vdd rail_3v6 0 level_up

* comparator outputs held with the coil below every rail
rout out 0 1k
routb outb rail_3v6 1k

* steady state, every switch off
.ic v(coil)=0 v(coil_loss)=0 v(coil_rtn)={vcoil} v(clamp_rtn)={vcoil} v(emf)={vcoil}
.ic v(rail_0v6)=0.6 v(rail_1v2)=1.2 v(rail_1v8)=1.8 v(rail_2v4)=2.4 v(rail_3v0)=3.0 v(rail_3v6)=3.6
.ic v(vmax)=3.6 v(gate_p0)=3.6 v(gate_p1)=3.6 v(gate_p2)=3.6 v(gate_p3)=3.6 v(gate_p4)=3.6 v(gate_p5)=3.6
.ic v(gate_n0)=0 v(gate_n1)=0 v(gate_n2)=0 v(gate_n3)=0 v(gate_n4)=0 v(gate_n5)=0

.control
set num_threads=1
save v(coil) v(rail_3v6) v(vmax) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vwell)
tran 1n 32u 0 4n uic

* charge per cycle over the last three whole cycles
* The first cycle is left out, because the drivers settle from the initial state there.
let cycles = 3
meas tran q0 integ i(vprobe0) from=8u to=32u
meas tran q1 integ i(vprobe1) from=8u to=32u
meas tran q2 integ i(vprobe2) from=8u to=32u
meas tran q3 integ i(vprobe3) from=8u to=32u
meas tran q4 integ i(vprobe4) from=8u to=32u
meas tran q5 integ i(vprobe5) from=8u to=32u
meas tran qwell integ i(vwell) from=8u to=32u
let off_charge_r0_pc = q0/cycles*1e12
let off_charge_r1_pc = q1/cycles*1e12
let off_charge_r2_pc = q2/cycles*1e12
let off_charge_r3_pc = q3/cycles*1e12
let off_charge_r4_pc = q4/cycles*1e12
let off_charge_r5_pc = q5/cycles*1e12
let well_charge_pc = qwell/cycles*1e12
print off_charge_r0_pc off_charge_r1_pc off_charge_r2_pc off_charge_r3_pc off_charge_r4_pc off_charge_r5_pc well_charge_pc

* average current, worst rail by magnitude
let off_current_r0_na = off_charge_r0_pc/8e-6*1e-3
let off_current_r1_na = off_charge_r1_pc/8e-6*1e-3
let off_current_r2_na = off_charge_r2_pc/8e-6*1e-3
let off_current_r3_na = off_charge_r3_pc/8e-6*1e-3
let off_current_r4_na = off_charge_r4_pc/8e-6*1e-3
let off_current_r5_na = off_charge_r5_pc/8e-6*1e-3
print off_current_r0_na off_current_r1_na off_current_r2_na off_current_r3_na off_current_r4_na off_current_r5_na
let worst = abs(off_current_r0_na)
if abs(off_current_r1_na) > worst
  let worst = abs(off_current_r1_na)
end
if abs(off_current_r2_na) > worst
  let worst = abs(off_current_r2_na)
end
if abs(off_current_r3_na) > worst
  let worst = abs(off_current_r3_na)
end
if abs(off_current_r4_na) > worst
  let worst = abs(off_current_r4_na)
end
if abs(off_current_r5_na) > worst
  let worst = abs(off_current_r5_na)
end
let off_current_max_na = worst
print off_current_max_na

* vmax behind the higher of coil and rail_3v6
let higher = (v(coil) + v(rail_3v6) + abs(v(coil) - v(rail_3v6)))/2
let behind = higher - v(vmax)
meas tran vmax_behind max behind from=8u to=32u
let vmax_lag_mv = vmax_behind*1e3
print vmax_lag_mv
.endc
.end
