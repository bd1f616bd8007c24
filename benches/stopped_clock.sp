KIERS rail_0v6 fill with the clock stopped 100 ns into its window, whole channel
.param vdd=1.8 vcoil=4.5 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=1
.include ../circuits/kiers.sp
.include channel.inc

* stop the clock for good 100 ns after rail_0v6's switch starts to close
abridge_window [xdut.xrails.gate_n0] [window] window_bridge
.model window_bridge adc_bridge(in_low=1.8 in_high=1.8)
adelay window window_late stop_delay
.model stop_delay d_buffer(rise_delay=100n fall_delay=1n)
ahigh high logic_high
.model logic_high d_pullup
astop high window_late NULL NULL stopped running stop_flop
.model stop_flop d_dff
agate [clk running] clk_gated clock_gate
.model clock_gate d_and

xdut coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode vref vdd 0
+ clk_gated rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 kiers

* rail_0v6 under its target so that it is serviced first, every other rail in its band
.ic v(rail_0v6)=0.58 v(rail_1v2)=1.21 v(rail_1v8)=1.81 v(rail_2v4)=2.41 v(rail_3v0)=3.01 v(rail_3v6)=3.61
* electrode discharged onto its return
.ic v(electrode)=1.81 v(electrode_mid)=1.81

.save v(rail_0v6) v(xdut.xrails.gate_n0) v(xdut.arm)

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n 120u 0 50n
rusage time totiter traniter tranpoints

* first window of rail_0v6, and anything after it
meas tran opened when v(xdut.xrails.gate_n0)=1.8 rise=1
meas tran closed when v(xdut.xrails.gate_n0)=1.8 fall=1
let open_us = (closed-opened)*1e6
if closed < opened
  echo "rail_0v6's switch never opened again"
  let open_us = 1000
end
let settle_from = closed+1u
meas tran gate_after max v(xdut.xrails.gate_n0) from=$&settle_from to=120u
meas tran arm_after min v(xdut.arm) from=$&settle_from to=120u
meas tran rail_0v6_max_v max v(rail_0v6) from=$&opened to=120u
print open_us gate_after arm_after rail_0v6_max_v
.endc
.end
