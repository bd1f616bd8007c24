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

* Loop openings at the straps. Each drive is held off through 1 TOhm until the
* operating point is known, then both straps open and the drives take over, one
* with the AC signal and the other holding its tail gates at their operating point.
* The straps are opened through their model's sheet resistance, because an extracted
* netlist renumbers its devices; rstrap and rstrap2 are the only res_generic_m1 in this bench.
vdrive drive 0 dc 1.8 ac 1
rdrive drive xcomparator.tail_gate 1e12
vdrive2 drive2 0 dc 1.8 ac 0
rdrive2 drive2 xcomparator.tail_gate2 1e12
* tail gate capacitance, kept on each bias node once its loop is open
cgate_estimate xcomparator.bias 0 15f
cgate_estimate2 xcomparator.bias2 0 4f

.control
set num_threads=1
let worst = 180
let strap_rsh = @sky130_fd_pr__res_generic_m1[rsh]
foreach level 0.6 1.2 1.8 2.4 3.0 3.6
  alterparam rail = $level
  reset
  op
  let bias = v(xcomparator.bias)
  let bias2 = v(xcomparator.bias2)
  alter vdrive dc = $&bias
  alter vdrive2 dc = $&bias2
  alter rdrive resistance = 1m
  alter rdrive2 resistance = 1m
  altermod sky130_fd_pr__res_generic_m1 rsh = 1e11

  * return ratio of each stage and its phase margin
  foreach stage 1 2
    if $stage = 1
      alter vdrive acmag = 1
      alter vdrive2 acmag = 0
      ac dec 40 1k 10g
      let loop = -v(xcomparator.bias)/v(xcomparator.tail_gate)
    else
      alter vdrive acmag = 0
      alter vdrive2 acmag = 1
      ac dec 40 1k 10g
      let loop = -v(xcomparator.bias2)/v(xcomparator.tail_gate2)
    end
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let margin = 180
    if loop_db[0] > 0
      meas ac unity when loop_db=0 fall=1
      meas ac phase_at_unity find loop_deg at=$&unity
      let margin = 180 + phase_at_unity
    end
    echo "rail $level V, stage $stage"
    print loop_db[0] margin
    if margin < worst
      let worst = margin
    end
  end
  alter rdrive resistance = 1e12
  alter rdrive2 resistance = 1e12
  altermod sky130_fd_pr__res_generic_m1 rsh = $&strap_rsh
end
let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
