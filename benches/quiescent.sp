KIERS quiescent power, whole channel idle with rails regulated
.param vdd=1.8 vcoil=4.0 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* Start every rail 5 mV above its target, so that the measured interval holds fills
* and the rail capacitors cannot carry the idle load unseen.
.ic v(rail_0v6)=0.605 v(rail_1v2)=1.205 v(rail_1v8)=1.805 v(rail_2v4)=2.405 v(rail_3v0)=3.005 v(rail_3v6)=3.605
* electrode discharged onto its return
.ic v(electrode)=1.805 v(electrode_mid)=1.805

.save v(vdd) v(coil) v(coil_rtn) i(lcoil) i(vtune) i(vvdd) v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6) v(xdut.latch_clk) v(xdut.valid)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 1m 0 50n
rusage time totiter traniter tranpoints

* power into the chip at the coil pins, and from vdd
let p_coil = (v(coil)-v(coil_rtn))*(i(lcoil)-i(vtune))
let p_vdd = -v(vdd)*i(vvdd)
meas tran e_coil integ p_coil from=50u to=1m
meas tran e_vdd integ p_vdd from=50u to=1m

* energy the rail capacitors gave up over the same interval
let e_rails_v = 0.5u*(v(rail_0v6)^2+v(rail_1v2)^2+v(rail_1v8)^2+v(rail_2v4)^2+v(rail_3v0)^2+v(rail_3v6)^2)
meas tran e_rails_start find e_rails_v at=50u
meas tran e_rails_end find e_rails_v at=1m
let e_rails = e_rails_start-e_rails_end

let coil_uw = e_coil/950u*1e6
let vdd_uw = e_vdd/950u*1e6
let rails_uw = e_rails/950u*1e6
let analog_uw = coil_uw+vdd_uw+rails_uw
print coil_uw vdd_uw rails_uw analog_uw
meas tran rail_3v6_min min v(rail_3v6) from=50u to=1m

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
