KIERS rail regulation through the first two electrode steps, whole channel
.param vdd=1.8 vcoil=4.5 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=20u
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

.ic v(rail_0v6)=0.63 v(rail_1v2)=1.23 v(rail_1v8)=1.83 v(rail_2v4)=2.43 v(rail_3v0)=3.03 v(rail_3v6)=3.63
* electrode discharged onto its return
.ic v(electrode)=1.83 v(electrode_mid)=1.83

.save v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6) v(electrode) v(xdut.latch_clk) v(xdut.valid)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 3m 0 50n
rusage time totiter traniter tranpoints

* rail extremes over the last 2 ms
meas tran hi_0v6 max v(rail_0v6) from=1m to=3m
meas tran lo_0v6 min v(rail_0v6) from=1m to=3m
meas tran hi_1v2 max v(rail_1v2) from=1m to=3m
meas tran lo_1v2 min v(rail_1v2) from=1m to=3m
meas tran hi_1v8 max v(rail_1v8) from=1m to=3m
meas tran lo_1v8 min v(rail_1v8) from=1m to=3m
meas tran hi_2v4 max v(rail_2v4) from=1m to=3m
meas tran lo_2v4 min v(rail_2v4) from=1m to=3m
meas tran hi_3v0 max v(rail_3v0) from=1m to=3m
meas tran lo_3v0 min v(rail_3v0) from=1m to=3m
meas tran hi_3v6 max v(rail_3v6) from=1m to=3m
meas tran lo_3v6 min v(rail_3v6) from=1m to=3m

* worst error against the targets, in mV
let rail_error_mv = 0
let error_v = vector(12)
let error_v[0] = hi_0v6-0.6
let error_v[1] = 0.6-lo_0v6
let error_v[2] = hi_1v2-1.2
let error_v[3] = 1.2-lo_1v2
let error_v[4] = hi_1v8-1.8
let error_v[5] = 1.8-lo_1v8
let error_v[6] = hi_2v4-2.4
let error_v[7] = 2.4-lo_2v4
let error_v[8] = hi_3v0-3.0
let error_v[9] = 3.0-lo_3v0
let error_v[10] = hi_3v6-3.6
let error_v[11] = 3.6-lo_3v6
let rail_error_mv = vecmax(error_v)*1000
print rail_error_mv

* decisions, and those left without a valid answer
let latch_high = v(xdut.latch_clk) gt 0.9
let points = length(latch_high)
let latch_fall = latch_high[0,points-2]*(1-latch_high[1,points-1])
let invalid_at_fall = v(xdut.valid)[1,points-1] lt 0.9
let decisions = mean(latch_fall)*length(latch_fall)
let invalid_decisions = mean(latch_fall*invalid_at_fall)*length(latch_fall)
print decisions invalid_decisions
.endc
.end
