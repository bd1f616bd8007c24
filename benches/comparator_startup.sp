KIERS comparator start-up on a rising rail_3v6
.include ../circuits/comparator.sp
.include ../circuits/switch_driver.sp

.param vdd=1.8 vcoil=4.5

* supplies
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg
v3v6 rail_3v6 0 pwl(0 0 1m 3.0)

* Inputs as at start-up, with the rail empty and the coil held at 0 V by the clamp
vcoil coil 0 0
vref ref_src 0 0
rref ref_src ref 3k

xcomparator coil ref out outb rail_3v6 0 comparator

* next stage
* With no coil in this bench the drivers' vmax sits on rail_3v6
xdriver0 0 rail_3v6 0 0 rail_3v6 out outb gate_n0 gate_p0 rail_3v6 rail_3v6 0 switch_driver
xdriver1 0 rail_3v6 0 0 rail_3v6 out outb gate_n1 gate_p1 rail_3v6 rail_3v6 0 switch_driver

* Start every node at 0 V, because the supply starts there
.ic v(rail_3v6)=0

.control
set num_threads=1
save @m.xcomparator.xp_tail.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcomparator.xp_tail2.msky130_fd_pr__pfet_g5v0d10v5[id] v(rail_3v6)
tran 100n 1.2m 0 100n uic

* settling of each stage's current after the ramp
let settle_us = 0
foreach stage 1 2
  if $stage = 1
    let tail = abs(@m.xcomparator.xp_tail.msky130_fd_pr__pfet_g5v0d10v5[id])
  else
    let tail = abs(@m.xcomparator.xp_tail2.msky130_fd_pr__pfet_g5v0d10v5[id])
  end
  meas tran final avg tail from=1.15m to=1.2m
  let band = 0.1*final
  let error = abs(tail - final)
  let outside = error - band
  let late = (outside gt 0) * (time gt 1m) * time
  let last_out = vecmax(late)
  let stage_us = 0
  if last_out > 1m
    let stage_us = (last_out - 1m)*1e6
  end
  meas tran tail_at_ramp_end find tail at=1m
  let ramp_end_ua = tail_at_ramp_end*1e6
  let final_ua = final*1e6
  echo "stage $stage"
  print final_ua ramp_end_ua stage_us
  if stage_us > settle_us
    let settle_us = stage_us
  end
end
print settle_us
.endc
.end
