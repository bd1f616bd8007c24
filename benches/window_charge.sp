KIERS charge per service window at the shortest count, whole channel
.param vdd=1.8 vcoil=4.0
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* rail_3v6 and three others start 10 mV under their targets (fills), two start 75 mV over (bleeds)
.ic v(rail_0v6)=0.59 v(rail_1v2)=1.275 v(rail_1v8)=1.79 v(rail_2v4)=2.475 v(rail_3v0)=2.99 v(rail_3v6)=3.59
* electrode discharged onto its return
.ic v(electrode)=1.79 v(electrode_mid)=1.79

.save v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6)
+ v(xdut.xrails.gate_n0) v(xdut.xrails.gate_n1) v(xdut.xrails.gate_n2) v(xdut.xrails.gate_n3)
+ v(xdut.xrails.gate_n4) v(xdut.xrails.gate_p5) v(coil_rtn)

* Whole-channel tolerances: 1% relative and 0.1 mV absolute, with KLU and device bypass. The step
* never exceeds the sequencer's 50 ns output delay, so the co-simulator is never asked to step back.
.options klu bypass=1 reltol=1e-2 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 10n 200u 0 50n

* first window of rail_3v6, by its PMOS gate at half swing
meas tran on_r5 when v(xdut.xrails.gate_p5)=1.8 fall=1
meas tran off_r5 when v(xdut.xrails.gate_p5)=1.8 rise=1
meas tran before_r5 find v(rail_3v6) at=$&on_r5
let after_r5_time = off_r5+300n
meas tran after_r5 find v(rail_3v6) at=$&after_r5_time
let charge_3v6_nc = (after_r5-before_r5)*1u*1e9
let window_3v6_ns = (off_r5-on_r5)*1e9
print charge_3v6_nc window_3v6_ns

* first window of each other rail, by its NMOS gate, signed (a bleed is negative)
meas tran on_r0 when v(xdut.xrails.gate_n0)=1.8 rise=1
meas tran off_r0 when v(xdut.xrails.gate_n0)=1.8 fall=1
meas tran before_r0 find v(rail_0v6) at=$&on_r0
let after_r0_time = off_r0+300n
meas tran after_r0 find v(rail_0v6) at=$&after_r0_time
let charge_0v6_nc = (after_r0-before_r0)*1u*1e9
print charge_0v6_nc
meas tran on_r1 when v(xdut.xrails.gate_n1)=1.8 rise=1
meas tran off_r1 when v(xdut.xrails.gate_n1)=1.8 fall=1
meas tran before_r1 find v(rail_1v2) at=$&on_r1
let after_r1_time = off_r1+300n
meas tran after_r1 find v(rail_1v2) at=$&after_r1_time
let charge_1v2_nc = (after_r1-before_r1)*1u*1e9
print charge_1v2_nc
meas tran on_r2 when v(xdut.xrails.gate_n2)=1.8 rise=1
meas tran off_r2 when v(xdut.xrails.gate_n2)=1.8 fall=1
meas tran before_r2 find v(rail_1v8) at=$&on_r2
let after_r2_time = off_r2+300n
meas tran after_r2 find v(rail_1v8) at=$&after_r2_time
let charge_1v8_nc = (after_r2-before_r2)*1u*1e9
print charge_1v8_nc
meas tran on_r3 when v(xdut.xrails.gate_n3)=1.8 rise=1
meas tran off_r3 when v(xdut.xrails.gate_n3)=1.8 fall=1
meas tran before_r3 find v(rail_2v4) at=$&on_r3
let after_r3_time = off_r3+300n
meas tran after_r3 find v(rail_2v4) at=$&after_r3_time
let charge_2v4_nc = (after_r3-before_r3)*1u*1e9
print charge_2v4_nc
meas tran on_r4 when v(xdut.xrails.gate_n4)=1.8 rise=1
meas tran off_r4 when v(xdut.xrails.gate_n4)=1.8 fall=1
meas tran before_r4 find v(rail_3v0) at=$&on_r4
let after_r4_time = off_r4+300n
meas tran after_r4 find v(rail_3v0) at=$&after_r4_time
let charge_3v0_nc = (after_r4-before_r4)*1u*1e9
print charge_3v0_nc

* lowest coil_rtn, where the return switch carries the window current
meas tran coil_rtn_min_v min v(coil_rtn) from=5u to=200u
.endc
.end
