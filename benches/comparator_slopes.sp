KIERS comparator turn-on over the coil's slope at the crossing
.include ../circuits/comparator.sp
.include ../circuits/switch_driver.sp

.param vdd=1.8 vcoil=4.5
.param peak=3.62 top=10 reference=3.6

* supplies
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg
v3v6 rail_3v6 0 3.6

* Coil held at 0 V by the clamp, then a half sine of the given peak, cut at top as the well
* diodes cut it. A peak just over the reference gives the slow crossings of a loaded tank.
bcoil coil_src 0 v = max(0, min(top, peak*sin(2*3.14159265*125k*(time-1u))))
rcoil coil_src coil 10
vreference reference_src 0 {reference}
rref reference_src ref 1k

xcomparator coil ref out outb rail_3v6 0 comparator

* next stage: six idle drivers
* With no coil in this bench the drivers' vmax sits on rail_3v6
xdriver0 0 rail_3v6 0 0 rail_3v6 out outb gate_n0 gate_p0 rail_3v6 rail_3v6 0 switch_driver
xdriver1 0 rail_3v6 0 0 rail_3v6 out outb gate_n1 gate_p1 rail_3v6 rail_3v6 0 switch_driver
xdriver2 0 rail_3v6 0 0 rail_3v6 out outb gate_n2 gate_p2 rail_3v6 rail_3v6 0 switch_driver
xdriver3 0 rail_3v6 0 0 rail_3v6 out outb gate_n3 gate_p3 rail_3v6 rail_3v6 0 switch_driver
xdriver4 0 rail_3v6 0 0 rail_3v6 out outb gate_n4 gate_p4 rail_3v6 rail_3v6 0 switch_driver
xdriver5 0 rail_3v6 0 0 rail_3v6 out outb gate_n5 gate_p5 rail_3v6 rail_3v6 0 switch_driver

* wire-load estimates
cwire_out out 0 60f
cwire_outb outb 0 60f

.options reltol=1e-4

.control
set num_threads=1

* rising crossings of a 3.6 V reference, from a peak 20 mV over it to 0.7 V over it
* The second cycle is timed, so that the comparator starts from its state of a whole cycle.
foreach level 3.62 3.64 3.68 4.0 4.3
  alterparam peak = $level
  alterparam top = 10
  alterparam reference = 3.6
  reset
  save v(coil) v(out)
  tran 0.2n 17u 0 1n
  meas tran crossing when v(coil)=3.6 rise=1 from=8u to=14u
  meas tran fired when v(out)=1.8 rise=1 from=8u to=14u
  let rise_ns = (fired - crossing)*1e9
  echo "peak $level V, rising through 3.6 V"
  print rise_ns
  if $level = 4.0
    meas tran crossing when v(coil)=3.6 fall=1 from=8u to=14u
    meas tran fired when v(out)=1.8 fall=1 from=8u to=14u
    let fall_ns = (fired - crossing)*1e9
    echo "peak 4.0 V, falling through 3.6 V"
    print fall_ns
  end
end

* falling crossings from the well-diode clamp, and both crossings of the low rails
foreach level 3.6 0.6 1.2
  alterparam peak = 5.0
  alterparam top = 4.3
  alterparam reference = $level
  reset
  save v(coil) v(out)
  tran 0.2n 17u 0 1n
  meas tran crossing when v(coil)=$level rise=1 from=8u to=14u
  meas tran fired when v(out)=1.8 rise=1 from=8u to=14u
  let rise_ns = (fired - crossing)*1e9
  meas tran crossing when v(coil)=$level fall=1 from=8u to=14u
  meas tran fired when v(out)=1.8 fall=1 from=8u to=14u
  let fall_ns = (fired - crossing)*1e9
  echo "5.0 V peak cut at 4.3 V, crossing $level V"
  print rise_ns fall_ns
end
.endc
.end
