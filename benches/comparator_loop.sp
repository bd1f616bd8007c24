KIERS comparator self-bias loop gain
.include ../circuits/comparator.sp
.include ../circuits/switch_driver.sp

.param vdd=1.8 vcoil=4.5
.param rail=1.8

* supplies
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg
v3v6 rail_3v6 0 3.6

* both inputs at the rail, as while the coil is held on it
vrail rail_src 0 {rail}
rcoil rail_src coil 10
rref rail_src ref 3k

xcomparator coil ref out outb rail_3v6 0 comparator

* next stage
* With no coil in this bench the drivers' vmax sits on rail_3v6
xdriver0 0 rail_3v6 0 0 rail_3v6 out outb gate_n0 gate_p0 rail_3v6 rail_3v6 0 switch_driver
xdriver1 0 rail_3v6 0 0 rail_3v6 out outb gate_n1 gate_p1 rail_3v6 rail_3v6 0 switch_driver

* Loop opening at the strap. The drive is held off through 1 TOhm until the
* operating point is known, then the strap opens and the drive takes over.
* The strap is opened through its model's sheet resistance, because an extracted
* netlist renumbers its devices; rstrap is the only res_generic_m1 in this bench.
vdrive drive 0 dc 1.8 ac 1
rdrive drive xcomparator.tail_gate 1e12
* tail gate capacitance, kept on the bias node once the loop is open
cgate_estimate xcomparator.bias 0 15f

.control
set num_threads=1
let worst = 180
let strap_rsh = @sky130_fd_pr__res_generic_m1[rsh]
foreach level 0.6 1.2 1.8 2.4 3.0 3.6
  alterparam rail = $level
  reset
  op
  let bias = v(xcomparator.bias)
  alter vdrive dc = $&bias
  alter rdrive resistance = 1m
  altermod sky130_fd_pr__res_generic_m1 rsh = 1e11
  ac dec 40 1k 10g

  * return ratio and its phase margin
  let loop = -v(xcomparator.bias)/v(xcomparator.tail_gate)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let margin = 180
  if loop_db[0] > 0
    meas ac unity when loop_db=0 fall=1
    meas ac phase_at_unity find loop_deg at=$&unity
    let margin = 180 + phase_at_unity
  end
  echo "rail $level V"
  print loop_db[0] margin
  if margin < worst
    let worst = margin
  end
  altermod sky130_fd_pr__res_generic_m1 rsh = $&strap_rsh
end
let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
