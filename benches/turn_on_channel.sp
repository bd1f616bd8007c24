KIERS turn-on of every window in the whole channel, fills and bleeds, and rail_3v6's fill charge
.param vdd=1.8 vcoil=4.0 state=3
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* rail states
* 1: every rail just over its target and 200 uA drawn from rail_3v6, so that rail_3v6 is filled every
*    few cycles and every other rail stays in its band
* 2: every rail 25 mV over its target, inside its band, and rail_3v6 over its bleed tap, so that
*    rail_3v6 is bled from the well-diode clamp
* 3: rail_0v6, rail_1v8 and rail_3v0 15 mV under their service taps, rail_1v2 and rail_2v4 25 mV
*    over their bleed taps, and rail_3v6 loaded by 24 kOhm, so that the tank is drained by the
*    lower rails before rail_3v6's turn; the tank starts from rest and the coil runs at 125 kHz, so
*    that the lower rails' services come while the tank builds up and leave rail_3v6's turn with a
*    coil that peaks only millivolts above it
.param r0={state == 1 ? 0.61 : state == 2 ? 0.625 : 0.585}
.param r1={state == 1 ? 1.21 : state == 2 ? 1.225 : 1.285}
.param r2={state == 1 ? 1.81 : state == 2 ? 1.825 : 1.785}
.param r3={state == 1 ? 2.41 : state == 2 ? 2.425 : 2.485}
.param r4={state == 1 ? 3.01 : state == 2 ? 3.025 : 2.985}
.param r5={state == 1 ? 3.59 : state == 2 ? 3.70 : 3.62}
.param drain={state == 1 ? 0.2m : 0}
.param load={state == 3 ? 24k : 1T}
* In states 1 and 2 the coil runs 0.03% slow against the 10 MHz clock, so that its crossings walk
* 2.5 ns a coil cycle against the clock edges.
.param coil_frequency={state == 3 ? 125k : 125k/(1+2.5n/8u)}
* States 1 and 2 start the tank in its steady state, state 3 from rest.
.param tank_kick={state == 3 ? 0 : 1}
idrain rail_3v6 0 {drain}
rload rail_3v6 0 {load}
.csparam rail_3v6_drain={drain}
.csparam rail_3v6_load={load}

* State 3 reaches rail_3v6's turn only once its load has drawn it under its service tap.
.csparam stop_time={state == 3 ? 300u : 160u}

.ic v(rail_0v6)={r0} v(rail_1v2)={r1} v(rail_1v8)={r2} v(rail_2v4)={r3} v(rail_3v0)={r4} v(rail_3v6)={r5}
* electrode discharged onto its return
.ic v(electrode)={r2} v(electrode_mid)={r2}

.save v(coil) v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6)
+ v(xdut.xrails.gate_n0) v(xdut.xrails.gate_n1) v(xdut.xrails.gate_n2) v(xdut.xrails.gate_n3)
+ v(xdut.xrails.gate_n4) v(xdut.xrails.gate_n5) v(xdut.xrails.gate_p0) v(xdut.xrails.gate_p1)
+ v(xdut.xrails.gate_p2) v(xdut.xrails.gate_p3) v(xdut.xrails.gate_p4) v(xdut.xrails.gate_p5)
+ v(xdut.dir) v(xdut.arm) v(vdd) @c3v6[i]

* Time windows at 0.1% relative tolerance with ngspice's own absolute tolerances and a 5 ns largest
* step, finer than the other whole-channel decks. At ff in state 3, 0.01% or a 2.5 ns step moved no
* window by more than 0.2 ns.
.options klu bypass=0 reltol=1e-3

.control
tran 5n $&stop_time 0 5n
rusage time totiter traniter tranpoints

* gates, rails, coil, dir and arm for scripts/window_timing.py, with the current into rail_3v6: its
* capacitor's current plus the bench's load
let into_3v6 = @c3v6[i] + v(rail_3v6)/$&rail_3v6_load + $&rail_3v6_drain
set wr_singlescale
set wr_vecnames
wrdata windows.txt v(coil) v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6)
+ v(xdut.xrails.gate_n0) v(xdut.xrails.gate_n1) v(xdut.xrails.gate_n2) v(xdut.xrails.gate_n3)
+ v(xdut.xrails.gate_n4) v(xdut.xrails.gate_n5) v(xdut.xrails.gate_p0) v(xdut.xrails.gate_p1)
+ v(xdut.xrails.gate_p2) v(xdut.xrails.gate_p3) v(xdut.xrails.gate_p4) v(xdut.xrails.gate_p5)
+ v(xdut.dir) v(xdut.arm) v(vdd) into_3v6
.endc
.end
