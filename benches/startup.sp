KIERS start-up from the 3.6 V rail at 3.0 V, whole channel
.param vdd=1.8 vcoil=4.5 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

.ic v(rail_0v6)=0 v(rail_1v2)=0 v(rail_1v8)=0 v(rail_2v4)=0 v(rail_3v0)=0 v(rail_3v6)=3.0
* electrode discharged onto its return
.ic v(electrode)=0 v(electrode_mid)=0

.save v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6) v(xdut.latch_clk) v(xdut.valid)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 2.001m 0 50n
rusage time totiter traniter tranpoints

* each rail as a share of its target, 2 ms after release
meas tran v_0v6 find v(rail_0v6) at=2.001m
meas tran v_1v2 find v(rail_1v2) at=2.001m
meas tran v_1v8 find v(rail_1v8) at=2.001m
meas tran v_2v4 find v(rail_2v4) at=2.001m
meas tran v_3v0 find v(rail_3v0) at=2.001m
meas tran v_3v6 find v(rail_3v6) at=2.001m
let pct_0v6 = v_0v6/0.6*100
let pct_1v2 = v_1v2/1.2*100
let pct_1v8 = v_1v8/1.8*100
let pct_2v4 = v_2v4/2.4*100
let pct_3v0 = v_3v0/3.0*100
let pct_3v6 = v_3v6/3.6*100

* pick the slowest rail
let slowest_rail_pct = pct_0v6
if pct_1v2 < slowest_rail_pct
  let slowest_rail_pct = pct_1v2
end
if pct_1v8 < slowest_rail_pct
  let slowest_rail_pct = pct_1v8
end
if pct_2v4 < slowest_rail_pct
  let slowest_rail_pct = pct_2v4
end
if pct_3v0 < slowest_rail_pct
  let slowest_rail_pct = pct_3v0
end
if pct_3v6 < slowest_rail_pct
  let slowest_rail_pct = pct_3v6
end
print pct_0v6 pct_1v2 pct_1v8 pct_2v4 pct_3v0 pct_3v6 slowest_rail_pct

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
