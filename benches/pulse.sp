KIERS pulse energy, whole channel on transistors
.param vdd=1.8 vcoil=4.5 coil_frequency=125k tank_kick=1
.param step_ticks=16667 polarity=0 reset_end=1u start_at=20u
.param t_step={step_ticks*100n}
.param t_first={start_at+400n}
.include ../circuits/kiers.sp
.include channel.inc

* The three parts of kiers, wired exactly as in kiers, stand at the top level
* so that .probe can read the switch bank's current from each rail.
xrails coil coil_rtn rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref vdd 0
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11
+ latch_clk sense_enable ref_sel0 ref_sel1 ref_sel2 ref_sel3 ref_sel4 ref_sel5 arm dir short phase fire below valid
+ kiers_rails
xstim rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6 vdd 0 kiers_stim
xlogic clk rst_n start polarity st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15
+ fire phase below valid tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10
+ tap_sel11 sense_enable latch_clk ref_sel0 ref_sel1 ref_sel2 ref_sel3 ref_sel4 ref_sel5 arm dir short
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6 kiers_logic
.probe i(xstim:1) i(xstim:2) i(xstim:3) i(xstim:4) i(xstim:5) i(xstim:6) i(xstim:16)

* rails start in their bands
.ic v(rail_0v6)=0.63 v(rail_1v2)=1.23 v(rail_1v8)=1.83 v(rail_2v4)=2.43 v(rail_3v0)=3.03 v(rail_3v6)=3.63
* electrode discharged onto its return
.ic v(electrode)=1.83 v(electrode_mid)=1.83

.save v(rail_0v6) v(rail_1v2) v(rail_1v8) v(rail_2v4) v(rail_3v0) v(rail_3v6) v(electrode) v(electrode_mid)
+ v(latch_clk) v(valid)

.csparam t_begin={t_first-400n}
.csparam t_turn={t_first+3*t_step}
.csparam t_short={t_first+6*t_step}
.csparam t_stop={start_at+6*t_step+200u}

* Whole-channel tolerances: 0.1% relative and 0.1 mV absolute, with KLU and no device bypass. The
* step never exceeds the sequencer's 50 ns output delay, so the co-simulator never steps back.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
tran 20n $&t_stop 0 50n
rusage time totiter traniter tranpoints

* electrode current and the two phases' charge
let i_el = (v(electrode)-v(electrode_mid))/2300
meas tran q_first integ i_el from=$&t_begin to=$&t_turn
meas tran q_second integ i_el from=$&t_turn to=$&t_short

* net energy from the rail network, against the return rail
let p_net = (v(rail_0v6)-v(rail_1v8))*i(xstim:rail_0v6) + (v(rail_1v2)-v(rail_1v8))*i(xstim:rail_1v2)
+ + (v(rail_2v4)-v(rail_1v8))*i(xstim:rail_2v4) + (v(rail_3v0)-v(rail_1v8))*i(xstim:rail_3v0)
+ + (v(rail_3v6)-v(rail_1v8))*i(xstim:rail_3v6) - v(rail_1v8)*i(xstim:vss)
meas tran e_pulse integ p_net from=$&t_begin to=$&t_stop

let phase_charge_uc = min(abs(q_first), abs(q_second))*1e6
let energy_ratio_pct = 100*e_pulse/((3.6-1.8)*abs(q_first))
print phase_charge_uc energy_ratio_pct
meas tran rail_3v6_min min v(rail_3v6)
meas tran rail_1v8_max max v(rail_1v8)

* decisions, and those left without a valid answer
let latch_high = v(latch_clk) gt 0.9
let points = length(latch_high)
let latch_fall = latch_high[0,points-2]*(1-latch_high[1,points-1])
let invalid_at_fall = v(valid)[1,points-1] lt 0.9
let decisions = mean(latch_fall)*length(latch_fall)
let invalid_decisions = mean(latch_fall*invalid_at_fall)*length(latch_fall)
print decisions invalid_decisions
.endc
.end
