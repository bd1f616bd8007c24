KIERS service and bleed thresholds through ladder, tap mux and StrongARM
.include ../circuits/ladder.sp
.include ../circuits/tap_mux.sp
.include ../circuits/strongarm.sp

.param vdd=1.8 vcoil=4.5
.csparam vdd_level={vdd}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* rails, moved by the search
vr0 rail_0v6 0 0.6
vr1 rail_1v2 0 1.2
vr2 rail_1v8 0 1.8
vr3 rail_2v4 0 2.4
vr4 rail_3v0 0 3.0
vr5 rail_3v6 0 3.6

* reference through its source impedance
vref_src vref_drive 0 0.6
rref vref_drive vref 10k

* tap selects through 1 kOhm, set by the search
vsel0 sel_drive0 0 0
vsel1 sel_drive1 0 0
vsel2 sel_drive2 0 0
vsel3 sel_drive3 0 0
vsel4 sel_drive4 0 0
vsel5 sel_drive5 0 0
vsel6 sel_drive6 0 0
vsel7 sel_drive7 0 0
vsel8 sel_drive8 0 0
vsel9 sel_drive9 0 0
vsel10 sel_drive10 0 0
vsel11 sel_drive11 0 0
rsel0 sel_drive0 sel0 1k
rsel1 sel_drive1 sel1 1k
rsel2 sel_drive2 sel2 1k
rsel3 sel_drive3 sel3 1k
rsel4 sel_drive4 sel4 1k
rsel5 sel_drive5 sel5 1k
rsel6 sel_drive6 sel6 1k
rsel7 sel_drive7 sel7 1k
rsel8 sel_drive8 sel8 1k
rsel9 sel_drive9 sel9 1k
rsel10 sel_drive10 sel10 1k
rsel11 sel_drive11 sel11 1k

* latch clock, first rising edge at 2 ns, then every 200 ns as in the sequencer
vclk clk_drive 0 pulse(0 {vdd} 2n 200p 200p 100n 200n)
rclk clk_drive clk 1k

* measurement path
xladder rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5
+ tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 vss ladder
xmux tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 tap vdd vss tap_mux
xlatch tap vref clk below vdd vss strongarm

* wire-load estimates
ctap tap 0 20f
cbelow below 0 10f

* Start the SR latch at below low so that a decision to high is always a real one.
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

.control
set num_threads=1
save below tap vref tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5
let rail_target = vector(6)*0
let service = vector(6)*0
let bleed = vector(6)*0
let kick = vector(6)*0
let kick_out = vector(6)*0
let kick_ref = vector(6)*0
let faults = 0
let undecided = 0

foreach k 0 1 2 3 4 5
  echo "searching rail $k"
  let rail_target[$k] = 0.6*($k+1)

  * check the service tap at both ends of a 10% span
  alter vsel$k dc = $&vdd_level
  let low = rail_target[$k]*0.95
  let high = rail_target[$k]*1.05
  alter vr$k dc = $&low
  set decision = -1
  tran 50p 10n
  meas tran decided find v(below) at=9.5n
  set decision = "$&decided"
  destroy all
  if $decision < 0.7*vdd_level
    echo "rail $k reads not below at -5%"
    let faults = faults+1
  end
  alter vr$k dc = $&high
  set decision = -1
  tran 50p 10n
  meas tran decided find v(below) at=9.5n
  set decision = "$&decided"
  destroy all
  if $decision > 0.3*vdd_level
    echo "rail $k reads below at +5%"
    let faults = faults+1
  end
  if $decision < -0.5
    let faults = faults+1
  end

  * halve the span 9 times
  let step = 0
  while step < 9
    let middle = (low+high)/2
    alter vr$k dc = $&middle
    set decision = -1
    tran 50p 10n
    meas tran decided find v(below) at=9.5n
    set decision = "$&decided"
    destroy all
    if $decision > 0.7*vdd_level
      let low = middle
    else
      let high = middle
      if $decision > 0.3*vdd_level
        echo "rail $k undecided at $&middle V"
        let undecided = undecided+1
      end
      if $decision < -0.5
        let faults = faults+1
      end
    end
    let step = step+1
  end
  let service[$k] = (low+high)/2
  let found = service[$k]
  echo "rail $k service threshold $&found V"

  * record the kick across one decision at the threshold
  let middle = service[$k]
  alter vr$k dc = $&middle
  set kick_tap = 1000
  set kick_tap_out = 1000
  set kick_vref = 1000
  tran 50p 10n
  meas tran tap_before find v(tap_s$k) at=1.9n
  meas tran tap_max max v(tap_s$k) from=2n to=9.5n
  meas tran tap_min min v(tap_s$k) from=2n to=9.5n
  let kick_now = (abs(tap_max-tap_before)+abs(tap_min-tap_before)+abs(abs(tap_max-tap_before)-abs(tap_min-tap_before)))*500
  set kick_tap = "$&kick_now"
  meas tran out_before find v(tap) at=1.9n
  meas tran out_max max v(tap) from=2n to=9.5n
  meas tran out_min min v(tap) from=2n to=9.5n
  let kick_now = (abs(out_max-out_before)+abs(out_min-out_before)+abs(abs(out_max-out_before)-abs(out_min-out_before)))*500
  set kick_tap_out = "$&kick_now"
  meas tran ref_before find v(vref) at=1.9n
  meas tran ref_max max v(vref) from=2n to=9.5n
  meas tran ref_min min v(vref) from=2n to=9.5n
  let kick_now = (abs(ref_max-ref_before)+abs(ref_min-ref_before)+abs(abs(ref_max-ref_before)-abs(ref_min-ref_before)))*500
  set kick_vref = "$&kick_now"
  destroy all
  let kick[$k] = $kick_tap
  let kick_out[$k] = $kick_tap_out
  let kick_ref[$k] = $kick_vref
  alter vsel$k dc = 0

  * search the bleed tap over 120 mV above target, 6 halvings
  let bleed_select = $k+6
  alter vsel$&bleed_select dc = $&vdd_level
  let low = rail_target[$k]
  let high = rail_target[$k]+0.12
  let step = 0
  while step < 6
    let middle = (low+high)/2
    alter vr$k dc = $&middle
    set decision = -1
    tran 50p 10n
    meas tran decided find v(below) at=9.5n
    set decision = "$&decided"
    destroy all
    if $decision > 0.7*vdd_level
      let low = middle
    else
      let high = middle
      if $decision > 0.3*vdd_level
        echo "rail $k bleed undecided at $&middle V"
        let undecided = undecided+1
      end
      if $decision < -0.5
        let faults = faults+1
      end
    end
    let step = step+1
  end
  let bleed[$k] = (low+high)/2
  let middle = rail_target[$k]
  alter vr$k dc = $&middle
  alter vsel$&bleed_select dc = 0
end

* check decisions in sequence
* Each search step above starts from a fresh operating point. The sequencer clocks the latch
* on the service tap and 200 ns later on the bleed tap, so repeat that here with the rail just
* inside its band at each end, where the expected answers alternate.
let sequence_faults = 0
let margin = 0.004
foreach k 0 1 2 3 4 5
  let bleed_select = $k+6
  alter vsel$k pulse = [ $&vdd_level 0 102n 200p 200p 200n 1 ]
  alter vsel$&bleed_select pulse = [ 0 $&vdd_level 102n 200p 200p 200n 1 ]
  let near = vector(2)
  let near[0] = service[$k]*(1+margin)
  let near[1] = bleed[$k]*(1-margin)
  foreach side 0 1
    let level = near[$side]
    alter vr$k dc = $&level
    tran 50p 450n
    meas tran first find v(below) at=95n
    meas tran second find v(below) at=295n
    meas tran third find v(below) at=445n
    if first > 0.3*vdd_level
      echo "rail $k, first service decision reads below at $&level V"
      let sequence_faults = sequence_faults+1
    end
    if second < 0.7*vdd_level
      echo "rail $k, bleed decision reads not below at $&level V"
      let sequence_faults = sequence_faults+1
    end
    if third > 0.3*vdd_level
      echo "rail $k, second service decision reads below at $&level V"
      let sequence_faults = sequence_faults+1
    end
    destroy all
  end
  alter vsel$k pulse = [ 0 0 0 200p 200p 1n 2n ]
  alter vsel$&bleed_select pulse = [ 0 0 0 200p 200p 1n 2n ]
  let middle = rail_target[$k]
  alter vr$k dc = $&middle
  echo "rail $k checked in sequence"
end
let faults = faults+sequence_faults

* report
let error = abs(service-rail_target)/rail_target*100
let error_pct = vecmax(error)
if faults > 0
  let error_pct = 100
end
let th_r0_v = service[0]
let th_r1_v = service[1]
let th_r2_v = service[2]
let th_r3_v = service[3]
let th_r4_v = service[4]
let th_r5_v = service[5]
let bleed_r0_v = bleed[0]
let bleed_r1_v = bleed[1]
let bleed_r2_v = bleed[2]
let bleed_r3_v = bleed[3]
let bleed_r4_v = bleed[4]
let bleed_r5_v = bleed[5]
let band = (bleed-service)*1000
let band_min_mv = vecmin(band)
let band_max_mv = vecmax(band)
let kick_mv = vecmax(kick)
let kick_out_mv = vecmax(kick_out)
let kick_ref_mv = vecmax(kick_ref)
print th_r0_v th_r1_v th_r2_v th_r3_v th_r4_v th_r5_v
print bleed_r0_v bleed_r1_v bleed_r2_v bleed_r3_v bleed_r4_v bleed_r5_v
print band_min_mv band_max_mv kick_out_mv kick_ref_mv faults undecided sequence_faults
print kick_mv
print error_pct
.endc
.end
