KIERS charge per service window at the shortest count, whole channel
.param vdd=1.8 vcoil=4.0
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* rail_3v6 and three others start 10 mV under their targets, two start 75 mV over
.ic v(rail_0v6)=0.59 v(rail_1v2)=1.275 v(rail_1v8)=1.79 v(rail_2v4)=2.475 v(rail_3v0)=2.99 v(rail_3v6)=3.59
* electrode discharged onto its return
.ic v(electrode)=1.79 v(electrode_mid)=1.79

.save v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6)
+ v(xdut.xrails.gate_n0) v(xdut.xrails.gate_n1) v(xdut.xrails.gate_n2) v(xdut.xrails.gate_n3)
+ v(xdut.xrails.gate_n4) v(xdut.xrails.gate_p5) v(coil_rtn)

* Whole-channel tolerances: 1% relative and 0.1 mV absolute, with KLU. Device bypass stays off,
* because it let a switch driver's latch set without its condition. The step never exceeds the
* sequencer's 50 ns output delay, so the co-simulator is never asked to step back.
.options klu reltol=1e-2 abstol=1e-10 vntol=1e-4 chgtol=1e-13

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

* lowest coil_rtn, where the return switch carries the window current
meas tran coil_rtn_min_v min v(coil_rtn) from=5u to=200u
.endc
.end
