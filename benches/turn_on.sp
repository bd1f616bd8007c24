KIERS turn-on delay, fills on six rails
.include ../circuits/clamp.sp
.include ../circuits/comparator.sp
.include ../circuits/rail_switch.sp
.include ../circuits/switch_driver.sp

.param vdd=1.8 vcoil=4.5
.param omega={2*3.14159265*125e3}
.param hold=300n
* The well diodes hold the coil near 4.2 V, so the expected crossing uses that peak.
.param peak={min(vcoil, 4.2)}

* logic supply, unused until the level shifters are in the deck
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg

* coil tank, started at the negative peak
vemf emf coil_rtn sin(0 {vcoil/20} 125k 0 0 0)
lcoil emf coil_loss 47u
rcoil coil_loss coil 1.85
ctune coil coil_rtn 34.5n
vrtn coil_rtn clamp_rtn 0

* rail capacitors
crail_0v6 rail_0v6 0 1u
crail_1v2 rail_1v2 0 1u
crail_1v8 rail_1v8 0 1u
crail_2v4 rail_2v4 0 1u
crail_3v0 rail_3v0 0 1u
crail_3v6 rail_3v6 0 1u

* rectifier front end
xclamp coil clamp_rtn window0 window1 window2 window3 window4 window5 short rail_3v6 0 clamp
xcomparator coil ref out outb rail_3v6 0 comparator
xdriver0 arm_in sel0_in dir_in out outb gate_n0 gate_p0 window0 rail_3v6 0 switch_driver
xswitch0 coil rail_0v6 gate_n0 gate_p0 rail_3v6 0 rail_switch
xdriver1 arm_in sel1_in dir_in out outb gate_n1 gate_p1 window1 rail_3v6 0 switch_driver
xswitch1 coil rail_1v2 gate_n1 gate_p1 rail_3v6 0 rail_switch
xdriver2 arm_in sel2_in dir_in out outb gate_n2 gate_p2 window2 rail_3v6 0 switch_driver
xswitch2 coil rail_1v8 gate_n2 gate_p2 rail_3v6 0 rail_switch
xdriver3 arm_in sel3_in dir_in out outb gate_n3 gate_p3 window3 rail_3v6 0 switch_driver
xswitch3 coil rail_2v4 gate_n3 gate_p3 rail_3v6 0 rail_switch
xdriver4 arm_in sel4_in dir_in out outb gate_n4 gate_p4 window4 rail_3v6 0 switch_driver
xswitch4 coil rail_3v0 gate_n4 gate_p4 rail_3v6 0 rail_switch
xdriver5 arm_in sel5_in dir_in out outb gate_n5 gate_p5 window5 rail_3v6 0 switch_driver
xswitch5 coil rail_3v6 gate_n5 gate_p5 rail_3v6 0 rail_switch

* wire-load estimates
cwire_out out 0 60f
cwire_outb outb 0 60f
cwire_ref ref 0 30f

* Reference mux stand-in. Each leg is a small transmission gate of a few kOhm
* and will be replaced by ref_mux when that block is in the deck.
.subckt mux_leg rail ref sel rail_3v6 vss
xn ref sel rail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xp ref sel_b rail rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xinv_p sel_b sel rail_3v6 rail_3v6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xinv_n sel_b sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
.ends mux_leg
xmux0 rail_0v6 ref sel0_in rail_3v6 0 mux_leg
xmux1 rail_1v2 ref sel1_in rail_3v6 0 mux_leg
xmux2 rail_1v8 ref sel2_in rail_3v6 0 mux_leg
xmux3 rail_2v4 ref sel3_in rail_3v6 0 mux_leg
xmux4 rail_3v0 ref sel4_in rail_3v6 0 mux_leg
xmux5 rail_3v6 ref sel5_in rail_3v6 0 mux_leg

* Sequencer stand-ins at rail_3v6 level through 1 kOhm. The rails are filled
* from the top down, one a cycle, because each fill drains the tank and the
* high rails need it full. Arm rises at the negative peak and falls a fixed
* time after the expected crossing.
vdir dir 0 0
rdir dir dir_in 1k
vshort short_src 0 0
rshort short_src short 1k
varm arm 0 pwl(0 0
+ 8u 0 {8e-6+200e-12} 3.6 {10e-6+asin(3.6/peak)/omega+hold} 3.6 {10e-6+asin(3.6/peak)/omega+hold+200e-12} 0
+ 16u 0 {16e-6+200e-12} 3.6 {18e-6+asin(3.0/peak)/omega+hold} 3.6 {18e-6+asin(3.0/peak)/omega+hold+200e-12} 0
+ 24u 0 {24e-6+200e-12} 3.6 {26e-6+asin(2.4/peak)/omega+hold} 3.6 {26e-6+asin(2.4/peak)/omega+hold+200e-12} 0
+ 32u 0 {32e-6+200e-12} 3.6 {34e-6+asin(1.8/peak)/omega+hold} 3.6 {34e-6+asin(1.8/peak)/omega+hold+200e-12} 0
+ 40u 0 {40e-6+200e-12} 3.6 {42e-6+asin(1.2/peak)/omega+hold} 3.6 {42e-6+asin(1.2/peak)/omega+hold+200e-12} 0
+ 48u 0 {48e-6+200e-12} 3.6 {50e-6+asin(0.6/peak)/omega+hold} 3.6 {50e-6+asin(0.6/peak)/omega+hold+200e-12} 0
+ )
rarm arm arm_in 1k
vsel0 sel0 0 pwl(0 0 46.5u 0 {46.5e-6+200e-12} 3.6 54.5u 3.6 {54.5e-6+200e-12} 0)
rsel0 sel0 sel0_in 1k
vsel1 sel1 0 pwl(0 0 38.5u 0 {38.5e-6+200e-12} 3.6 46.5u 3.6 {46.5e-6+200e-12} 0)
rsel1 sel1 sel1_in 1k
vsel2 sel2 0 pwl(0 0 30.5u 0 {30.5e-6+200e-12} 3.6 38.5u 3.6 {38.5e-6+200e-12} 0)
rsel2 sel2 sel2_in 1k
vsel3 sel3 0 pwl(0 0 22.5u 0 {22.5e-6+200e-12} 3.6 30.5u 3.6 {30.5e-6+200e-12} 0)
rsel3 sel3 sel3_in 1k
vsel4 sel4 0 pwl(0 0 14.5u 0 {14.5e-6+200e-12} 3.6 22.5u 3.6 {22.5e-6+200e-12} 0)
rsel4 sel4 sel4_in 1k
vsel5 sel5 0 pwl(0 0 6.5u 0 {6.5e-6+200e-12} 3.6 14.5u 3.6 {14.5e-6+200e-12} 0)
rsel5 sel5 sel5_in 1k

* steady state
.ic v(coil)=0 v(coil_loss)=0 v(coil_rtn)={vcoil} v(clamp_rtn)={vcoil} v(emf)={vcoil}
.ic v(rail_0v6)=0.6 v(rail_1v2)=1.2 v(rail_1v8)=1.8 v(rail_2v4)=2.4 v(rail_3v0)=3.0 v(rail_3v6)=3.6

.control
set num_threads=1
save v(coil) v(coil_rtn) i(vrtn) v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6) v(gate_n0) v(gate_n1) v(gate_n2) v(gate_n3) v(gate_n4) v(gate_n5)
tran 1n 57u 0 4n uic

* delay per rail
* A $& substitution keeps six digits, so a crossing search ends 20 ns after the switch starts
* to turn on, which keeps a crossing that falls within that rounding.
let worst = 0
let first = 1
meas tran start0 when v(gate_n0)=0.36 rise=1 from=48u to=56u
meas tran on0 when v(gate_n0)=1.8 rise=1 from=48u to=56u
meas tran coil0 find v(coil) at=$&start0
let early0 = start0 - 10n
meas tran coil_early0 find v(coil) at=$&early0
let slope0 = (coil0 - coil_early0)/10n
meas tran level0 find v(rail_0v6) at=$&start0
if coil0 < level0
  let cross0 = start0 + (level0 - coil0)/slope0
else
  let limit0 = start0 + 20n
  meas tran cross0 when v(coil)=$&level0 rise=1 from=48u to=$&limit0
end
let delay_r0_ns = (on0 - cross0)*1e9
print delay_r0_ns
if abs(delay_r0_ns) > worst
  let worst = abs(delay_r0_ns)
end
meas tran start1 when v(gate_n1)=0.36 rise=1 from=40u to=48u
meas tran on1 when v(gate_n1)=1.8 rise=1 from=40u to=48u
meas tran coil1 find v(coil) at=$&start1
let early1 = start1 - 10n
meas tran coil_early1 find v(coil) at=$&early1
let slope1 = (coil1 - coil_early1)/10n
meas tran level1 find v(rail_1v2) at=$&start1
if coil1 < level1
  let cross1 = start1 + (level1 - coil1)/slope1
else
  let limit1 = start1 + 20n
  meas tran cross1 when v(coil)=$&level1 rise=1 from=40u to=$&limit1
end
let delay_r1_ns = (on1 - cross1)*1e9
print delay_r1_ns
if abs(delay_r1_ns) > worst
  let worst = abs(delay_r1_ns)
end
meas tran start2 when v(gate_n2)=0.36 rise=1 from=32u to=40u
meas tran on2 when v(gate_n2)=1.8 rise=1 from=32u to=40u
meas tran coil2 find v(coil) at=$&start2
let early2 = start2 - 10n
meas tran coil_early2 find v(coil) at=$&early2
let slope2 = (coil2 - coil_early2)/10n
meas tran level2 find v(rail_1v8) at=$&start2
if coil2 < level2
  let cross2 = start2 + (level2 - coil2)/slope2
else
  let limit2 = start2 + 20n
  meas tran cross2 when v(coil)=$&level2 rise=1 from=32u to=$&limit2
end
let delay_r2_ns = (on2 - cross2)*1e9
print delay_r2_ns
if abs(delay_r2_ns) > worst
  let worst = abs(delay_r2_ns)
end
meas tran start3 when v(gate_n3)=0.36 rise=1 from=24u to=32u
meas tran on3 when v(gate_n3)=1.8 rise=1 from=24u to=32u
meas tran coil3 find v(coil) at=$&start3
let early3 = start3 - 10n
meas tran coil_early3 find v(coil) at=$&early3
let slope3 = (coil3 - coil_early3)/10n
meas tran level3 find v(rail_2v4) at=$&start3
if coil3 < level3
  let cross3 = start3 + (level3 - coil3)/slope3
else
  let limit3 = start3 + 20n
  meas tran cross3 when v(coil)=$&level3 rise=1 from=24u to=$&limit3
end
let delay_r3_ns = (on3 - cross3)*1e9
print delay_r3_ns
if abs(delay_r3_ns) > worst
  let worst = abs(delay_r3_ns)
end
meas tran start4 when v(gate_n4)=0.36 rise=1 from=16u to=24u
meas tran on4 when v(gate_n4)=1.8 rise=1 from=16u to=24u
meas tran coil4 find v(coil) at=$&start4
let early4 = start4 - 10n
meas tran coil_early4 find v(coil) at=$&early4
let slope4 = (coil4 - coil_early4)/10n
meas tran level4 find v(rail_3v0) at=$&start4
if coil4 < level4
  let cross4 = start4 + (level4 - coil4)/slope4
else
  let limit4 = start4 + 20n
  meas tran cross4 when v(coil)=$&level4 rise=1 from=16u to=$&limit4
end
let delay_r4_ns = (on4 - cross4)*1e9
print delay_r4_ns
if abs(delay_r4_ns) > worst
  let worst = abs(delay_r4_ns)
end
meas tran start5 when v(gate_n5)=0.36 rise=1 from=8u to=16u
meas tran on5 when v(gate_n5)=1.8 rise=1 from=8u to=16u
meas tran coil5 find v(coil) at=$&start5
let early5 = start5 - 10n
meas tran coil_early5 find v(coil) at=$&early5
let slope5 = (coil5 - coil_early5)/10n
meas tran level5 find v(rail_3v6) at=$&start5
if coil5 < level5
  let cross5 = start5 + (level5 - coil5)/slope5
else
  let limit5 = start5 + 20n
  meas tran cross5 when v(coil)=$&level5 rise=1 from=8u to=$&limit5
end
let delay_r5_ns = (on5 - cross5)*1e9
print delay_r5_ns
if abs(delay_r5_ns) > worst
  let worst = abs(delay_r5_ns)
end
let delay_abs_ns = worst
print delay_abs_ns

* charge into rail_3v6 over its window
meas tran off5 when v(gate_n5)=1.8 fall=1 from=8u to=16u
meas tran before5 find v(rail_3v6) at=$&start5
let after_time = off5 + 20n
meas tran after5 find v(rail_3v6) at=$&after_time
let charge_3v6_nc = (after5 - before5)*1u*1e9
print charge_3v6_nc

* clamp diagnostics
meas tran coil_rtn_min_v min v(coil_rtn) from=8u to=57u
meas tran clamp_in_max max i(vrtn) from=8u to=57u
meas tran clamp_out_max min i(vrtn) from=8u to=57u
let clamp_peak_ma = max(abs(clamp_in_max), abs(clamp_out_max))*1e3
print coil_rtn_min_v clamp_peak_ma
.endc
.end
