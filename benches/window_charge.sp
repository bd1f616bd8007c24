KIERS charge per service window at the shortest count, whole channel
.param vdd=1.8 vcoil=4.0
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* rail_3v6 and three others start 20 mV under their targets (fills), two start 90 mV over (bleeds)
.ic v(rail_0v6)=0.58 v(rail_1v2)=1.29 v(rail_1v8)=1.78 v(rail_2v4)=2.49 v(rail_3v0)=2.98 v(rail_3v6)=3.58
* electrode discharged onto its return
.ic v(electrode)=1.78 v(electrode_mid)=1.78

.save v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6)
+ v(xdut.xrails.gate_n0) v(xdut.xrails.gate_n1) v(xdut.xrails.gate_n2) v(xdut.xrails.gate_n3)
+ v(xdut.xrails.gate_n4) v(xdut.xrails.gate_n5) v(xdut.xrails.gate_p5)

* Whole-channel tolerances: 0.5% relative and 0.1 mV absolute, with device bypass. The step never
* exceeds the sequencer's 50 ns output delay, so the co-simulator is never asked to step back.
.options bypass=1 reltol=5e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13 trtol=20

.control
tran 10n 120u 0 50n

* first window of each rail, by its switch's gates at half swing
meas tran on_r5 when v(xdut.xrails.gate_p5)=1.8 fall=1
meas tran off_r5 when v(xdut.xrails.gate_p5)=1.8 rise=1
meas tran before_r5 find v(rail_3v6) at=$&on_r5
let after_time = off_r5+300n
meas tran after_r5 find v(rail_3v6) at=$&after_time
let charge_3v6_nc = (after_r5-before_r5)*1u*1e9
let window_3v6_ns = (off_r5-on_r5)*1e9
print charge_3v6_nc window_3v6_ns
.endc
.end
