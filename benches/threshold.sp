KIERS service and bleed thresholds through ladder, tap mux, preamplifier and StrongARM
.include ../circuits/ladder.sp
.include ../circuits/tap_mux.sp
.include ../circuits/preamp.sp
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

* Sequencer outputs through 1 kOhm with 200 ps edges, 50 ns after each 10 MHz clock edge. A decision
* starts every 40 clocks from 4.1 us: the preamplifier is enabled at clock 0, the latch clocked at
* clock 2, both released at clock 3 and below read at clock 4, where the next decision's tap is
* selected. The search sets each select's pulse for the taps it reads.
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
vsense sense_drive 0 pulse(0 {vdd} 4150n 200p 200p 299.8n 4000n)
vclk clk_drive 0 pulse(0 {vdd} 4350n 200p 200p 99.8n 4000n)
rsense sense_drive sense_enable 1k
rclk clk_drive latch_clk 1k

* measurement path
xladder rail_0v6 rail_1v2 rail_1v8 rail_2v4 rail_3v0 rail_3v6 vref tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5
+ tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 vss ladder
xmux tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 tap vdd vss tap_mux
xpre tap vref sense_enable pre_p pre_n vdd vss preamp
xlatch pre_p pre_n latch_clk below valid vdd vss strongarm

* wire-load estimates
ctap tap 0 20f
cbelow below 0 10f
cvalid valid 0 10f

* Same tolerances as the whole-channel decks, with device bypass off. The step may grow to 200 ns
* between decisions, where only the hold capacitors move.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
set num_threads=1
save below valid vref tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5
let rail_target = vector(6)*0
let low = vector(6)*0
let high = vector(6)*0
let service = vector(6)*0
let bleed = vector(6)*0
let kick = vector(6)*0
let faults = 0
let undecided = 0
let sequence_faults = 0
let kick_ref = 0
foreach k 0 1 2 3 4 5
  let rail_target[$k] = 0.6*($k+1)
end

* read the service taps, one decision each, in rail order
* rail_3v6's tap stays selected from the operating point until the first tap is selected, so the mux
* output starts on a tap as it does in the sequencer.
foreach k 0 1 2 3 4
  let start = 550n+$k*4000n
  alter vsel$k pulse = [ 0 $&vdd_level $&start 200p 200p 3999.8n 1 ]
end
alter vsel5 pulse = [ $&vdd_level 0 550n 200p 200p 19999.8n 24000n ]

* halve a 10% span 9 times, all rails at once
let low = rail_target*0.95
let high = rail_target*1.05
let step = 0
while step < 9
  let middle = (low+high)/2
  foreach k 0 1 2 3 4 5
    let level = middle[$k]
    alter vr$k dc = $&level
  end
  tran 1n 24500n 0 200n
  foreach k 0 1 2 3 4 5
    let at_read = 4499n+$k*4000n
    meas tran below$k find v(below) at=$&at_read
    meas tran valid$k find v(valid) at=$&at_read
  end
  set answers = ( $&below0 $&below1 $&below2 $&below3 $&below4 $&below5 )
  set valids = ( $&valid0 $&valid1 $&valid2 $&valid3 $&valid4 $&valid5 )
  destroy all
  let k = 0
  foreach answer $answers
    if $answer > 0.5*vdd_level
      let low[$&k] = middle[$&k]
    else
      let high[$&k] = middle[$&k]
    end
    let k = k+1
  end
  foreach valid $valids
    if $valid < 0.5*vdd_level
      let undecided = undecided+1
    end
  end
  let step = step+1
end
let service = (low+high)/2
foreach k 0 1 2 3 4 5
  if abs(service[$k]/rail_target[$k]-1) > 0.0499
    echo "rail $k service threshold at the end of the span"
    let faults = faults+1
  end
end
echo "service thresholds found"

* record the kick on each service tap across its decision at the threshold
foreach k 0 1 2 3 4 5
  let level = service[$k]
  alter vr$k dc = $&level
end
save below valid vref tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5
tran 1n 24500n 0 200n
foreach k 0 1 2 3 4 5
  let at_before = 4140n+$k*4000n
  let at_end = 4540n+$k*4000n
  meas tran before$k find v(tap_s$k) at=$&at_before
  meas tran high$k max v(tap_s$k) from=$&at_before to=$&at_end
  meas tran low$k min v(tap_s$k) from=$&at_before to=$&at_end
end
meas tran ref_before find v(vref) at=4140n
meas tran ref_high max v(vref) from=4140n to=24500n
meas tran ref_low min v(vref) from=4140n to=24500n
foreach k 0 1 2 3 4 5
  let rise$k = high$k - before$k
  let fall$k = before$k - low$k
end
set rises = ( $&rise0 $&rise1 $&rise2 $&rise3 $&rise4 $&rise5 )
set falls = ( $&fall0 $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 )
let ref_kick = ref_high-ref_before
if ref_before-ref_low > ref_kick
  let ref_kick = ref_before-ref_low
end
set ref_kick = "$&ref_kick"
destroy all
let k = 0
foreach rise $rises
  let kick[$&k] = $rise
  let k = k+1
end
let k = 0
foreach fall $falls
  if $fall > kick[$&k]
    let kick[$&k] = $fall
  end
  let k = k+1
end
let kick_ref = $ref_kick

* search the bleed taps over 200 mV above target, 7 halvings
foreach k 0 1 2 3 4 5
  let start = 550n+$k*4000n
  let bleed_select = $k+6
  alter vsel$k pulse = [ 0 0 0 200p 200p 1n 1 ]
  alter vsel$&bleed_select pulse = [ 0 $&vdd_level $&start 200p 200p 3999.8n 1 ]
end
alter vsel11 pulse = [ $&vdd_level 0 550n 200p 200p 19999.8n 24000n ]
let low = rail_target
let high = rail_target+0.2
let step = 0
while step < 7
  let middle = (low+high)/2
  foreach k 0 1 2 3 4 5
    let level = middle[$k]
    alter vr$k dc = $&level
  end
  tran 1n 24500n 0 200n
  foreach k 0 1 2 3 4 5
    let at_read = 4499n+$k*4000n
    meas tran below$k find v(below) at=$&at_read
    meas tran valid$k find v(valid) at=$&at_read
  end
  set answers = ( $&below0 $&below1 $&below2 $&below3 $&below4 $&below5 )
  set valids = ( $&valid0 $&valid1 $&valid2 $&valid3 $&valid4 $&valid5 )
  destroy all
  let k = 0
  foreach answer $answers
    if $answer > 0.5*vdd_level
      let low[$&k] = middle[$&k]
    else
      let high[$&k] = middle[$&k]
    end
    let k = k+1
  end
  foreach valid $valids
    if $valid < 0.5*vdd_level
      let undecided = undecided+1
    end
  end
  let step = step+1
end
let bleed = (low+high)/2
foreach k 0 1 2 3 4 5
  if bleed[$k]-rail_target[$k] > 0.199
    echo "rail $k bleed threshold at the end of the span"
    let faults = faults+1
  end
  if bleed[$k]-rail_target[$k] < 0.001
    echo "rail $k bleed threshold at the end of the span"
    let faults = faults+1
  end
end
echo "bleed thresholds found"

* check decisions in sequence
* Each rail is read on its service tap, its bleed tap and its service tap again in consecutive
* decisions, with the rail just inside its band at each end, where the answers alternate.
foreach k 0 1 2 3 4 5
  let first = 550n+$k*12000n
  let second = first+4000n
  let bleed_select = $k+6
  alter vsel$k pulse = [ 0 $&vdd_level $&first 200p 200p 3999.8n 8000n 2 ]
  alter vsel$&bleed_select pulse = [ 0 $&vdd_level $&second 200p 200p 3999.8n 1 ]
end
alter vsel11 pulse = [ $&vdd_level 0 550n 200p 200p 63999.8n 68000n ]
let margin = 0.004
foreach side 0 1
  foreach k 0 1 2 3 4 5
    let level = service[$k]*(1+margin)
    if $side = 1
      let level = bleed[$k]*(1-margin)
    end
    alter vr$k dc = $&level
  end
  tran 1n 72500n 0 200n
  foreach slot 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let at_read = 4499n+$slot*4000n
    meas tran below$slot find v(below) at=$&at_read
    meas tran valid$slot find v(valid) at=$&at_read
  end
  set answers = ( $&below0 $&below1 $&below2 $&below3 $&below4 $&below5 $&below6 $&below7 $&below8 $&below9 $&below10 $&below11 $&below12 $&below13 $&below14 $&below15 $&below16 $&below17 )
  set valids = ( $&valid0 $&valid1 $&valid2 $&valid3 $&valid4 $&valid5 $&valid6 $&valid7 $&valid8 $&valid9 $&valid10 $&valid11 $&valid12 $&valid13 $&valid14 $&valid15 $&valid16 $&valid17 )
  destroy all
  let slot = 0
  foreach answer $answers
    let rail = floor(slot/3)
    let expect_below = 0
    if slot-3*rail = 1
      let expect_below = 1
    end
    if expect_below > 0.5
      if $answer < 0.5*vdd_level
        echo "rail $&rail, bleed decision reads not below near the end $side of its band"
        let sequence_faults = sequence_faults+1
      end
    else
      if $answer > 0.5*vdd_level
        echo "rail $&rail, service decision reads below near the end $side of its band"
        let sequence_faults = sequence_faults+1
      end
    end
    let slot = slot+1
  end
  foreach valid $valids
    if $valid < 0.5*vdd_level
      echo "invalid decision in sequence near the end $side of the band"
      let sequence_faults = sequence_faults+1
    end
  end
end
echo "decisions checked in sequence"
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
let kick_mv = vecmax(kick)*1000
let kick_ref_mv = kick_ref*1000
print th_r0_v th_r1_v th_r2_v th_r3_v th_r4_v th_r5_v
print bleed_r0_v bleed_r1_v bleed_r2_v bleed_r3_v bleed_r4_v bleed_r5_v
print band_min_mv band_max_mv kick_ref_mv faults undecided sequence_faults
print kick_mv
print error_pct
.endc
.end
