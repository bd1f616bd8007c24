* KIERS channel environment
* The including deck sets the .params below, coil_frequency and tank_kick among them, and
* instantiates the channel on these nets.

* secondary coil, Q = 20, open-circuit peak vcoil
vemf coil_emf coil_rtn sin(0 {vcoil/20} {coil_frequency} 0 0 0)
rcoil coil_emf coil_r 1.85
lcoil coil_r coil 47u
vtune coil coil_tune 0
ctune coil_tune coil_rtn 34.5n

* With tank_kick = 1, charge the tuning capacitor to -vcoil in the first 100 ns, so that the tank
* starts in its steady state (current zero, coil_rtn at its peak) instead of needing 200 us to build
* up; with tank_kick = 0 the tank starts from rest.
ikick coil coil_rtn pulse(0 {tank_kick*34.5n*vcoil/100n} 0 1n 1n 98n 1)

* rail capacitors, off chip
c0v6 rail_0v6 0 1u
c1v2 rail_1v2 0 1u
c1v8 rail_1v8 0 1u
c2v4 rail_2v4 0 1u
c3v0 rail_3v0 0 1u
c3v6 rail_3v6 0 1u

* electrode, returned to rail_1v8
relectrode electrode electrode_mid 2.3k
celectrode electrode_mid rail_1v8 0.49u

* logic supply and 0.6 V reference with its source impedance
vvdd vdd 0 {vdd}
vvref vref_source 0 0.6
rvref vref_source vref 10k

* 10 MHz clock in the event domain, which costs no analog time points
vclock_control clock_control 0 0.5
aclock clock_control clk clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)

* commands through 1 kOhm with 200 ps edges
vrst_n rst_n_source 0 pwl(0 0 {reset_end} 0 {reset_end+200p} {vdd})
rrst_n rst_n_source rst_n 1k
vstart start_source 0 pwl(0 0 {start_at} 0 {start_at+200p} {vdd} {start_at+1u} {vdd} {start_at+1u+200p} 0)
rstart start_source start 1k
vpolarity polarity_source 0 {vdd*polarity}
rpolarity polarity_source polarity 1k
.param bit0={step_ticks-2*floor(step_ticks/2)}
.param bit1={floor(step_ticks/2)-2*floor(step_ticks/4)}
.param bit2={floor(step_ticks/4)-2*floor(step_ticks/8)}
.param bit3={floor(step_ticks/8)-2*floor(step_ticks/16)}
.param bit4={floor(step_ticks/16)-2*floor(step_ticks/32)}
.param bit5={floor(step_ticks/32)-2*floor(step_ticks/64)}
.param bit6={floor(step_ticks/64)-2*floor(step_ticks/128)}
.param bit7={floor(step_ticks/128)-2*floor(step_ticks/256)}
.param bit8={floor(step_ticks/256)-2*floor(step_ticks/512)}
.param bit9={floor(step_ticks/512)-2*floor(step_ticks/1024)}
.param bit10={floor(step_ticks/1024)-2*floor(step_ticks/2048)}
.param bit11={floor(step_ticks/2048)-2*floor(step_ticks/4096)}
.param bit12={floor(step_ticks/4096)-2*floor(step_ticks/8192)}
.param bit13={floor(step_ticks/8192)-2*floor(step_ticks/16384)}
.param bit14={floor(step_ticks/16384)-2*floor(step_ticks/32768)}
.param bit15={floor(step_ticks/32768)-2*floor(step_ticks/65536)}
vst0 st0_source 0 {vdd*bit0}
vst1 st1_source 0 {vdd*bit1}
vst2 st2_source 0 {vdd*bit2}
vst3 st3_source 0 {vdd*bit3}
vst4 st4_source 0 {vdd*bit4}
vst5 st5_source 0 {vdd*bit5}
vst6 st6_source 0 {vdd*bit6}
vst7 st7_source 0 {vdd*bit7}
vst8 st8_source 0 {vdd*bit8}
vst9 st9_source 0 {vdd*bit9}
vst10 st10_source 0 {vdd*bit10}
vst11 st11_source 0 {vdd*bit11}
vst12 st12_source 0 {vdd*bit12}
vst13 st13_source 0 {vdd*bit13}
vst14 st14_source 0 {vdd*bit14}
vst15 st15_source 0 {vdd*bit15}
rst0 st0_source st0 1k
rst1 st1_source st1 1k
rst2 st2_source st2 1k
rst3 st3_source st3 1k
rst4 st4_source st4 1k
rst5 st5_source st5 1k
rst6 st6_source st6 1k
rst7 st7_source st7 1k
rst8 st8_source st8 1k
rst9 st9_source st9 1k
rst10 st10_source st10 1k
rst11 st11_source st11 1k
rst12 st12_source st12 1k
rst13 st13_source st13 1k
rst14 st14_source st14 1k
rst15 st15_source st15 1k
