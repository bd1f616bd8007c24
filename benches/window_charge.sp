KIERS charge per shortest service window of rail_3v6, whole channel
.param vdd=1.8 vcoil=4.0 coil_frequency={125k/(1+2.5n/8u)} tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* The coil runs 0.03% slow against the 10 MHz clock, so its crossing walks 2.5 ns a coil cycle
* against the clock edges and the fills below meet every phase of it. A load on rail_3v6 keeps it
* under its service tap, so it is filled every few cycles, always at its shortest window, while
* every other rail stays in its band.
.param drain=0.2m
.csparam load_current={drain}
idrain rail_3v6 0 {drain}

.ic v(rail_0v6)=0.61 v(rail_1v2)=1.21 v(rail_1v8)=1.81 v(rail_2v4)=2.41 v(rail_3v0)=3.01 v(rail_3v6)=3.59
* electrode discharged onto its return
.ic v(electrode)=1.81 v(electrode_mid)=1.81

.save v(rail_3v6) v(xdut.xrails.gate_n5) @c3v6[i] v(xdut.latch_clk) v(xdut.valid)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 700u 0 50n
rusage time totiter traniter tranpoints

* every window of rail_3v6, each at its own phase against the clock
* The rail's charge over a window is its capacitor's current plus the bench's load.
let gate = v(xdut.xrails.gate_n5)
let open = gate gt 1.8
let points = length(open)
let windows = mean(open[1,points-1]*(1-open[0,points-2]))*(points-1)
let charges = vector(windows)
let count = 1
while count le windows
  meas tran on when v(xdut.xrails.gate_n5)=1.8 rise=$&count
  meas tran off when v(xdut.xrails.gate_n5)=1.8 fall=$&count
  let finish = off+20n
  meas tran q integ @c3v6[i] from=$&on to=$&finish
  let charges[count-1] = (q+load_current*(finish-on))*1e9
  let count = count+1
end
print charges
let charge_3v6_nc = vecmin(charges)
let charge_3v6_max_nc = vecmax(charges)
print windows charge_3v6_nc charge_3v6_max_nc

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
