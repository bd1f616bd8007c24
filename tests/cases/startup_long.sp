KIERS long start-up until rail_3v6 fills through its own switch, whole channel
.param vdd=1.8 vcoil=4.5 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../../circuits/kiers.sp
.include ../../benches/channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

.ic v(rail_0v6)=0 v(rail_1v2)=0 v(rail_1v8)=0 v(rail_2v4)=0 v(rail_3v0)=0 v(rail_3v6)=3.0
* electrode discharged onto its return
.ic v(electrode)=0 v(electrode_mid)=0

.save v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6) v(xdut.latch_clk) v(xdut.valid) v(xdut.xrails.gate_n5)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 5m 0 50n
rusage time totiter traniter tranpoints

* first close of rail_3v6's own switch, and the rails at the end
meas tran own_fill_s when v(xdut.xrails.gate_n5)=1.8 rise=1
meas tran v_0v6 find v(rail_0v6) at=5m
meas tran v_1v2 find v(rail_1v2) at=5m
meas tran v_1v8 find v(rail_1v8) at=5m
meas tran v_2v4 find v(rail_2v4) at=5m
meas tran v_3v0 find v(rail_3v0) at=5m
meas tran v_3v6 find v(rail_3v6) at=5m
print own_fill_s v_0v6 v_1v2 v_1v8 v_2v4 v_3v0 v_3v6
.endc
.end
