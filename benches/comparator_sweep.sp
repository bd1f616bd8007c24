KIERS comparator crossings over six rails
.include ../circuits/comparator.sp
.include ../circuits/switch_driver.sp

.param vdd=1.8 vcoil=4.5
.param rail=1.8 supply=3.6
* The well diodes hold the coil about 0.6 V above rail_3v6.
.param peak={min(vcoil, supply+0.6)}

* supplies
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg
v3v6 rail_3v6 0 {supply}

* Coil held at 0 V, then a positive half-cycle
vcoil coil_src 0 sin(0 {peak} 125k 2.5u)
rcoil coil_src coil 10
vrail rail_src 0 {rail}
rref rail_src ref 3k

xcomparator coil ref out outb rail_3v6 0 comparator

* next stage: six idle drivers
* With no coil in this bench the drivers' vmax sits on rail_3v6
xdriver0 0 rail_3v6 0 0 rail_3v6 out outb gate_n0 gate_p0 rail_3v6 rail_3v6 0 switch_driver
xdriver1 0 rail_3v6 0 0 rail_3v6 out outb gate_n1 gate_p1 rail_3v6 rail_3v6 0 switch_driver
xdriver2 0 rail_3v6 0 0 rail_3v6 out outb gate_n2 gate_p2 rail_3v6 rail_3v6 0 switch_driver
xdriver3 0 rail_3v6 0 0 rail_3v6 out outb gate_n3 gate_p3 rail_3v6 rail_3v6 0 switch_driver
xdriver4 0 rail_3v6 0 0 rail_3v6 out outb gate_n4 gate_p4 rail_3v6 rail_3v6 0 switch_driver
xdriver5 0 rail_3v6 0 0 rail_3v6 out outb gate_n5 gate_p5 rail_3v6 rail_3v6 0 switch_driver
cgate_n0 gate_n0 0 1p
cgate_n1 gate_n1 0 1p
cgate_n2 gate_n2 0 1p
cgate_n3 gate_n3 0 1p
cgate_n4 gate_n4 0 1p
cgate_n5 gate_n5 0 1p

* wire-load estimates
cwire_out out 0 60f
cwire_outb outb 0 60f

.control
set num_threads=1
foreach level 0.6 1.2 1.8 2.4 3.0 3.6
  alterparam rail = $level
  reset
  save v(coil) v(out) i(v3v6) @m.xcomparator.xn_coil.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcomparator.xn_ref.msky130_fd_pr__nfet_g5v0d10v5[id]
  tran 0.5n 6.6u 0 2n

  * delay from the coil crossing to out, negative when predicted
  meas tran crossing when v(coil)=$level rise=1
  meas tran fired when v(out)=1.8 rise=1 from=1.5u
  let delay_ns = (fired - crossing)*1e9

  * branch currents at the crossing, supply current below and above it
  meas tran bias_branch find @m.xcomparator.xn_coil.msky130_fd_pr__nfet_g5v0d10v5[id] at=$&crossing
  meas tran out_branch find @m.xcomparator.xn_ref.msky130_fd_pr__nfet_g5v0d10v5[id] at=$&crossing
  meas tran supply_low avg i(v3v6) from=1.5u to=2.5u
  meas tran supply_high avg i(v3v6) from=4u to=5u
  let bias_ua = bias_branch*1e6
  let out_ua = out_branch*1e6
  let supply_low_ua = -supply_low*1e6
  let supply_high_ua = -supply_high*1e6

  * supply current over a coil cycle, half of it held at 0 V
  meas tran supply_held avg i(v3v6) from=0.5u to=2.5u
  meas tran supply_half avg i(v3v6) from=2.5u to=6.5u
  let supply_cycle_ua = -(supply_held + supply_half)/2*1e6
  echo "rail $level V"
  print delay_ns bias_ua out_ua supply_low_ua supply_high_ua supply_cycle_ua
end

* compare rail_3v6 with itself at 3.1 V
* The well diodes alone lift rail_3v6 only to about 3.2 V at ss, 0 C and a 4.0 V peak,
* so its own crossing must fire below that.
alterparam supply = 3.1
alterparam rail = 3.1
reset
save v(coil) v(out) @m.xcomparator.xn_coil.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.5n 6.6u 0 2n
meas tran crossing when v(coil)=3.1 rise=1
meas tran fired when v(out)=1.55 rise=1 from=1.5u
meas tran startup_branch find @m.xcomparator.xn_coil.msky130_fd_pr__nfet_g5v0d10v5[id] at=$&crossing
let startup_delay_ns = (fired - crossing)*1e9
let startup_branch_ua = startup_branch*1e6
echo "rail_3v6 at 3.1 V"
print startup_delay_ns startup_branch_ua
.endc
.end
