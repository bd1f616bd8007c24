* Electrode dead time with the sequencer in the loop
.include ../circuits/kiers.sp

.param vdd=1.8
.param reset_end=1u
.param first_start=3u
.param second_start=34u

* supplies
vvdd vdd 0 {vdd}

* rails, 1 uF each held by the bench through 1 Ohm
vr0v6 rail_0v6_source 0 0.6
vr1v2 rail_1v2_source 0 1.2
vr1v8 rail_1v8_source 0 1.8
vr2v4 rail_2v4_source 0 2.4
vr3v0 rail_3v0_source 0 3.0
vr3v6 rail_3v6_source 0 3.6
rr0v6 rail_0v6_source rail_0v6 1
rr1v2 rail_1v2_source rail_1v2 1
rr1v8 rail_1v8_source rail_1v8 1
rr2v4 rail_2v4_source rail_2v4 1
rr3v0 rail_3v0_source rail_3v0 1
rr3v6 rail_3v6_source rail_3v6 1
c0v6 rail_0v6 0 1u
c1v2 rail_1v2 0 1u
c1v8 rail_1v8 0 1u
c2v4 rail_2v4 0 1u
c3v0 rail_3v0 0 1u
c3v6 rail_3v6 0 1u

* electrode, returned to rail_1v8
relectrode electrode electrode_mid 2.3k
celectrode electrode_mid rail_1v8 0.49u

* 10 MHz clock in the event domain
vclock_control clock_control 0 0.5
aclock clock_control clk clkgen
.model clkgen d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)

* commands through 1 kOhm with 200 ps edges, step_ticks = 20
vrst_n rst_n_source 0 pwl(0 0 {reset_end} 0 {reset_end+200p} {vdd})
rrst_n rst_n_source rst_n 1k
vstart start_source 0 pwl(0 0 {first_start} 0 {first_start+200p} {vdd} {first_start+1u} {vdd} {first_start+1u+200p} 0
+ {second_start} 0 {second_start+200p} {vdd} {second_start+1u} {vdd} {second_start+1u+200p} 0)
rstart start_source start 1k
vpolarity polarity_source 0 pwl(0 0 {second_start-1u} 0 {second_start-1u+200p} {vdd})
rpolarity polarity_source polarity 1k
vhigh high_source 0 {vdd}
rhigh high_source high 1k
vlow low_source 0 0
rlow low_source low 1k

* sequencer with its bridges, as in kiers; step_ticks = 20, fire, phase, below and valid held low
xlogic clk rst_n start polarity low low high low high low low low low low low low low low low low
+ low low low low tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10
+ tap_sel11 sense_enable latch_clk ref_sel0 ref_sel1 ref_sel2 ref_sel3 ref_sel4 ref_sel5 arm dir short
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6 kiers_logic

xstim rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 electrode
+ el_sel0 el_sel1 el_sel2 el_sel3 el_sel4 el_sel5 el_sel6 vdd 0 kiers_stim

* count the conducting switches, a device counting once its gate passes half swing
bclosed closed 0 v={((v(xstim.on0) > v(rail_3v6)/2) || (v(xstim.onb0) < v(rail_3v6)/2) ? 1 : 0)
+ + ((v(xstim.on1) > v(rail_3v6)/2) || (v(xstim.onb1) < v(rail_3v6)/2) ? 1 : 0)
+ + ((v(xstim.on2) > v(rail_3v6)/2) || (v(xstim.onb2) < v(rail_3v6)/2) ? 1 : 0)
+ + ((v(xstim.on3) > v(rail_3v6)/2) || (v(xstim.onb3) < v(rail_3v6)/2) ? 1 : 0)
+ + ((v(xstim.on4) > v(rail_3v6)/2) || (v(xstim.onb4) < v(rail_3v6)/2) ? 1 : 0)
+ + ((v(xstim.on5) > v(rail_3v6)/2) || (v(xstim.onb5) < v(rail_3v6)/2) ? 1 : 0)
+ + ((v(xstim.on6) > v(rail_3v6)/2) || (v(xstim.onb6) < v(rail_3v6)/2) ? 1 : 0)}

.save v(closed) v(el_sel3)
.tran 5n 64u

* dead times of both pulses, open to closed at the pass gates
.meas tran closed_max max v(closed) from={reset_end} to=64u
.meas tran dead1_s trig v(closed) val=0.5 fall=1 targ v(closed) val=0.5 rise=2
.meas tran dead2_s trig v(closed) val=0.5 fall=2 targ v(closed) val=0.5 rise=3
.meas tran dead3_s trig v(closed) val=0.5 fall=3 targ v(closed) val=0.5 rise=4
.meas tran dead4_s trig v(closed) val=0.5 fall=4 targ v(closed) val=0.5 rise=5
.meas tran dead5_s trig v(closed) val=0.5 fall=5 targ v(closed) val=0.5 rise=6
.meas tran dead6_s trig v(closed) val=0.5 fall=6 targ v(closed) val=0.5 rise=7
.meas tran dead7_s trig v(closed) val=0.5 fall=7 targ v(closed) val=0.5 rise=8
.meas tran dead8_s trig v(closed) val=0.5 fall=8 targ v(closed) val=0.5 rise=9
.meas tran dead9_s trig v(closed) val=0.5 fall=9 targ v(closed) val=0.5 rise=10
.meas tran dead10_s trig v(closed) val=0.5 fall=10 targ v(closed) val=0.5 rise=11
.meas tran dead11_s trig v(closed) val=0.5 fall=11 targ v(closed) val=0.5 rise=12
.meas tran dead12_s trig v(closed) val=0.5 fall=12 targ v(closed) val=0.5 rise=13
.meas tran position3_at_end find v(el_sel3) at=63u

* shortest dead time, zero if two switches ever conducted together
.meas tran min_ns param='closed_max < 1.5 ? 1e9*min(min(min(min(dead1_s, dead2_s), min(dead3_s, dead4_s)), min(min(dead5_s, dead6_s), min(dead7_s, dead8_s))), min(min(dead9_s, dead10_s), min(dead11_s, dead12_s))) : 0'
.end
