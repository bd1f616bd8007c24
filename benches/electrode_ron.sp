* Electrode switch on-resistance at the seven positions
.include ../circuits/level_up.sp
.include ../circuits/electrode_switch.sp

.param vdd=1.8
.param itest=100u

* supplies and rails held at their targets
vvdd vdd 0 {vdd}
vr0v6 rail_0v6 0 0.6
vr1v2 rail_1v2 0 1.2
vr1v8 rail_1v8 0 1.8
vr2v4 rail_2v4 0 2.4
vr3v0 rail_3v0 0 3.0
vr3v6 rail_3v6 0 3.6

* select through 1 kOhm with 200 ps edges
vsel sel_source 0 pwl(0 0 20n 0 20.2n {vdd})

* one shifter and switch a position, each electrode fed by the test current
.subckt position rail electrode sel_source vdd rail_3v6 vss
rsel sel_source sel 1k
xshift sel on onb vdd rail_3v6 vss level_up
xswitch rail electrode on onb rail_3v6 vss electrode_switch
* wire-load estimate
cwire electrode vss 1p
itest vss electrode {itest}
.ends position

xp0 0 el0 sel_source vdd rail_3v6 0 position
xp1 rail_0v6 el1 sel_source vdd rail_3v6 0 position
xp2 rail_1v2 el2 sel_source vdd rail_3v6 0 position
xp3 rail_1v8 el3 sel_source vdd rail_3v6 0 position
xp4 rail_2v4 el4 sel_source vdd rail_3v6 0 position
xp5 rail_3v0 el5 sel_source vdd rail_3v6 0 position
xp6 rail_3v6 el6 sel_source vdd rail_3v6 0 position

.tran 1n 300n

.meas tran ron_p0_ohm find par('v(el0)/itest') at=280n
.meas tran ron_p1_ohm find par('(v(el1)-v(rail_0v6))/itest') at=280n
.meas tran ron_p2_ohm find par('(v(el2)-v(rail_1v2))/itest') at=280n
.meas tran ron_p3_ohm find par('(v(el3)-v(rail_1v8))/itest') at=280n
.meas tran ron_p4_ohm find par('(v(el4)-v(rail_2v4))/itest') at=280n
.meas tran ron_p5_ohm find par('(v(el5)-v(rail_3v0))/itest') at=280n
.meas tran ron_p6_ohm find par('(v(el6)-v(rail_3v6))/itest') at=280n
.meas tran ron_max_ohm param='max(max(max(ron_p0_ohm, ron_p1_ohm), max(ron_p2_ohm, ron_p3_ohm)), max(max(ron_p4_ohm, ron_p5_ohm), ron_p6_ohm))'

.end
