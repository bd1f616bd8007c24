KIERS turn-on delay, fills on six rails
.include ../circuits/kiers_rails.sp

.param vdd=1.8 vcoil=4.5
.param omega={2*3.14159265*125e3}
.param hold=300n
* The well diodes hold the coil near 4.2 V, so the expected crossing uses that peak.
.param peak={min(vcoil, 4.2)}

* logic supply and 0.6 V reference with its source impedance
vvdd vdd 0 {vdd}
vvref vref_source 0 0.6
rvref vref_source vref 10k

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

* rail generator, commanded by the bench in place of the sequencer
xrails coil clamp_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel0_in sel1_in sel2_in sel3_in sel4_in sel5_in arm_in dir_in short
+ phase fire below valid kiers_rails

* next stage of phase, fire and below, the sequencer's input bridges and wiring
cwire_phase phase 0 10f
cwire_fire fire 0 10f
cwire_below below 0 10f
cwire_valid valid 0 10f

* Sequencer stand-ins at vdd level through 1 kOhm. The rails are filled
* from the top down, one a cycle, because each fill drains the tank and the
* high rails need it full. Arm rises at the negative peak and falls a fixed
* time after the expected crossing.
vdir dir 0 0
rdir dir dir_in 1k
vshort short_src 0 0
rshort short_src short 1k
varm arm 0 pwl(0 0
+ 8u 0 {8e-6+200e-12} {vdd} {10e-6+asin(3.6/peak)/omega+hold} {vdd} {10e-6+asin(3.6/peak)/omega+hold+200e-12} 0
+ 16u 0 {16e-6+200e-12} {vdd} {18e-6+asin(3.0/peak)/omega+hold} {vdd} {18e-6+asin(3.0/peak)/omega+hold+200e-12} 0
+ 24u 0 {24e-6+200e-12} {vdd} {26e-6+asin(2.4/peak)/omega+hold} {vdd} {26e-6+asin(2.4/peak)/omega+hold+200e-12} 0
+ 32u 0 {32e-6+200e-12} {vdd} {34e-6+asin(1.8/peak)/omega+hold} {vdd} {34e-6+asin(1.8/peak)/omega+hold+200e-12} 0
+ 40u 0 {40e-6+200e-12} {vdd} {42e-6+asin(1.2/peak)/omega+hold} {vdd} {42e-6+asin(1.2/peak)/omega+hold+200e-12} 0
+ 48u 0 {48e-6+200e-12} {vdd} {50e-6+asin(0.6/peak)/omega+hold} {vdd} {50e-6+asin(0.6/peak)/omega+hold+200e-12} 0
+ )
rarm arm arm_in 1k
vsel0 sel0 0 pwl(0 0 46.5u 0 {46.5e-6+200e-12} {vdd} 54.5u {vdd} {54.5e-6+200e-12} 0)
rsel0 sel0 sel0_in 1k
vsel1 sel1 0 pwl(0 0 38.5u 0 {38.5e-6+200e-12} {vdd} 46.5u {vdd} {46.5e-6+200e-12} 0)
rsel1 sel1 sel1_in 1k
vsel2 sel2 0 pwl(0 0 30.5u 0 {30.5e-6+200e-12} {vdd} 38.5u {vdd} {38.5e-6+200e-12} 0)
rsel2 sel2 sel2_in 1k
vsel3 sel3 0 pwl(0 0 22.5u 0 {22.5e-6+200e-12} {vdd} 30.5u {vdd} {30.5e-6+200e-12} 0)
rsel3 sel3 sel3_in 1k
vsel4 sel4 0 pwl(0 0 14.5u 0 {14.5e-6+200e-12} {vdd} 22.5u {vdd} {22.5e-6+200e-12} 0)
rsel4 sel4 sel4_in 1k
vsel5 sel5 0 pwl(0 0 6.5u 0 {6.5e-6+200e-12} {vdd} 14.5u {vdd} {14.5e-6+200e-12} 0)
rsel5 sel5 sel5_in 1k

* steady state
.ic v(coil)=0 v(coil_loss)=0 v(coil_rtn)={vcoil} v(clamp_rtn)={vcoil} v(emf)={vcoil}
.ic v(rail_0v6)=0.6 v(rail_1v2)=1.2 v(rail_1v8)=1.8 v(rail_2v4)=2.4 v(rail_3v0)=3.0 v(rail_3v6)=3.6

.control
set num_threads=1
save v(coil) v(coil_rtn) i(vrtn) v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6) v(xrails.gate_n0) v(xrails.gate_n1) v(xrails.gate_n2) v(xrails.gate_n3) v(xrails.gate_n4) v(xrails.gate_n5)
tran 1n 57u 0 4n uic

* delay per rail
* A $& substitution keeps six digits, so a crossing search ends 20 ns after the switch starts
* to turn on, which keeps a crossing that falls within that rounding.
let worst = 0
let first = 1
meas tran start0 when v(xrails.gate_n0)=0.36 rise=1 from=48u to=56u
meas tran on0 when v(xrails.gate_n0)=1.8 rise=1 from=48u to=56u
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
meas tran start1 when v(xrails.gate_n1)=0.36 rise=1 from=40u to=48u
meas tran on1 when v(xrails.gate_n1)=1.8 rise=1 from=40u to=48u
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
meas tran start2 when v(xrails.gate_n2)=0.36 rise=1 from=32u to=40u
meas tran on2 when v(xrails.gate_n2)=1.8 rise=1 from=32u to=40u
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
meas tran start3 when v(xrails.gate_n3)=0.36 rise=1 from=24u to=32u
meas tran on3 when v(xrails.gate_n3)=1.8 rise=1 from=24u to=32u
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
meas tran start4 when v(xrails.gate_n4)=0.36 rise=1 from=16u to=24u
meas tran on4 when v(xrails.gate_n4)=1.8 rise=1 from=16u to=24u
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
meas tran start5 when v(xrails.gate_n5)=0.36 rise=1 from=8u to=16u
meas tran on5 when v(xrails.gate_n5)=1.8 rise=1 from=8u to=16u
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
meas tran off5 when v(xrails.gate_n5)=1.8 fall=1 from=8u to=16u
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
