KIERS rail decisions through ladder, tap mux, preamplifier and StrongARM at the sequencer's timing
.include ../circuits/ladder.sp
.include ../circuits/tap_mux.sp
.include ../circuits/preamp.sp
.include ../circuits/strongarm.sp

.param vdd=1.8 vcoil=4.5
.csparam vdd_level={vdd}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* rails, moved for each case
vr0 rail_0v6 0 0.6
vr1 rail_1v2 0 1.2
vr2 rail_1v8 0 1.8
vr3 rail_2v4 0 2.4
vr4 rail_3v0 0 3.0
vr5 rail_3v6 0 3.6

* reference through its source impedance
vref_src vref_drive 0 0.6
rref vref_drive vref 10k

* sequencer outputs
* The outputs come from the event domain through the channel's own bridge and 1 kOhm, 50 ns after
* each 10 MHz clock edge. Pulse sources would put breakpoints on both ends of every edge and hide
* the trapezoidal ringing that the bridge leaves on the clock input.
* A decision starts every 40 clocks from 1 us, and the next tap is selected at clock 4, as the
* answer is read. rail_3v0's service tap is read in the even slots and rail_3v6's in the odd ones,
* so the tap under test is read every 80 clocks, each time right after a reading on the other side
* of vref. rail_3v0's tap is selected from the operating point.
* vhold at vdd holds sense_enable high, and vcontrol at -1 stops every output.
vcontrol control 0 0.5
vhold hold 0 0
asense_timing control sense_timing sense_clock
aclk_timing control clk_timing clock_pulse
aodd_timing control odd_timing odd_select
ahold [hold] [hold_timing] logic_in

* Every output passes one gate of the same delay, so that all of them change at the same instant.
asense_out [sense_timing hold_timing] sense_out either
aclk_out clk_timing clk_out copy
aodd_out odd_timing odd_out copy
aeven_out odd_timing even_out invert
abridge [even_out odd_out sense_out clk_out] [sel_drive4 sel_drive5 sense_drive clk_drive] sequencer_out
.model sense_clock d_osc(cntl_array=[-1 0 1] freq_array=[1 250k 250k] duty_cycle=0.075 init_phase=238.5
+ rise_delay=1p fall_delay=1p)
.model clock_pulse d_osc(cntl_array=[-1 0 1] freq_array=[1 250k 250k] duty_cycle=0.025 init_phase=238.5
+ rise_delay=1p fall_delay=1p)
.model odd_select d_osc(cntl_array=[-1 0 1] freq_array=[1 125k 125k] duty_cycle=0.5 init_phase=114.75
+ rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model copy d_buffer(rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
rsel4 sel_drive4 sel4 1k
rsel5 sel_drive5 sel5 1k
rsense sense_drive sense_enable 1k
rclk clk_drive latch_clk 1k

* unused selects
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel6 sel6 0 1k
rsel7 sel7 0 1k
rsel8 sel8 0 1k
rsel9 sel9 0 1k
rsel10 sel10 0 1k
rsel11 sel11 0 1k

* measurement path, wired as in kiers_rails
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

* Whole-channel tolerances with KLU, device bypass off and the step held under 50 ns.
.options klu bypass=0 reltol=1e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13

.control
set num_threads=1
save below valid tap_s4 tap_s5 vref

* find the tap ratios
op
let ratio_now = v(tap_s4)/3.0
set ratio_service3v0 = "$&ratio_now"
let ratio_now = v(tap_s5)/3.6
set ratio_service3v6 = "$&ratio_now"
destroy all

let offsets = vector(4)
let offsets[0] = -0.001
let offsets[1] = 0.001
let offsets[2] = -0.003
let offsets[3] = 0.003
let wrong = 0
let invalid = 0
let kick = 0
let kick_whole = 0
let kick_vref = 0
let points = vector(2)*0
let idle_points = vector(2)*0

* run every case with sense_enable pulsed, then held high
foreach mode 0 1
let hold_level = $mode*vdd_level

* count the time points of the same run with no sequencer edge
reset
alter vhold dc = $&hold_level
alter vcontrol dc = -1
echo "mode $mode: run without edges"
tran 1n 25250n 0 50n
let idle_now = length(time)
set idle_now = "$&idle_now"
destroy all
let idle_points[$mode] = $idle_now

foreach case 0 1 2 3
  let offset = offsets[$case]

  * Restart the event-domain timing, which a second tran would otherwise continue from its end.
  reset
  alter vhold dc = $&hold_level
  alter vcontrol dc = 0.5

  * Put rail_3v6's service tap offset from vref, and rail_3v0's 10 mV on the other side.
  let level_test = (0.6+offset)/$ratio_service3v6
  let level_other = (0.6-0.01*offset/abs(offset))/$ratio_service3v0
  alter vr5 dc = $&level_test
  alter vr4 dc = $&level_other
  let expect_test = 0
  if offset < 0
    let expect_test = 1
  end
  let expect_other = 1-expect_test
  echo "mode $mode case $case: rail_3v6 tap $&offset V from vref"
  tran 1n 25250n 0 50n
  let case_points = length(time)

  let case_wrong = 0
  let case_invalid = 0
  let case_kick = 0
  let case_kick_whole = 0
  let case_kick_vref = 0
  foreach slot 0 1 2 3 4 5
    let slot_index = $slot
    let start = 1000n+slot_index*4000n
    let odd = slot_index-2*floor(slot_index/2)
    let expect = expect_other
    if odd > 0.5
      let expect = expect_test
    end

    * read at clock 4, then again just before the next latch clock
    let at_read = start+399n
    let at_hold = start+4249n
    meas tran below_read find v(below) at=$&at_read
    meas tran valid_read find v(valid) at=$&at_read
    meas tran below_hold find v(below) at=$&at_hold
    meas tran valid_hold find v(valid) at=$&at_hold
    let answer = 0
    if below_read > 0.5*vdd_level
      let answer = 1
    end
    let answer_held = 0
    if below_hold > 0.5*vdd_level
      let answer_held = 1
    end
    if valid_read < 0.5*vdd_level
      echo "mode $mode case $case slot $slot: valid low at the read"
      let case_invalid = case_invalid+1
    else
      if valid_hold < 0.5*vdd_level
        echo "mode $mode case $case slot $slot: valid lost before the next decision"
        let case_invalid = case_invalid+1
      end
      if answer <> expect
        echo "mode $mode case $case slot $slot: below reads $&answer, expected $&expect"
        let case_wrong = case_wrong+1
      else
        if answer_held <> answer
          echo "mode $mode case $case slot $slot: below changed before the next decision"
          let case_wrong = case_wrong+1
        end
      end
    end

    * record the kick on rail_3v6's service tap across its own readings
    if odd > 0.5
      let at_before = start+40n
      let at_after = start+400n
      let at_end = start+4040n
      meas tran tap_before find v(tap_s5) at=$&at_before
      meas tran tap_after find v(tap_s5) at=$&at_after
      meas tran tap_high max v(tap_s5) from=$&at_before to=$&at_end
      meas tran tap_low min v(tap_s5) from=$&at_before to=$&at_end
      meas tran ref_before find v(vref) at=$&at_before
      meas tran ref_high max v(vref) from=$&at_before to=$&at_end
      meas tran ref_low min v(vref) from=$&at_before to=$&at_end
      let kick_now = 1000*(tap_high-tap_before)
      let kick_low = 1000*(tap_before-tap_low)
      if kick_low > kick_now
        let kick_now = kick_low
      end
      if kick_now > case_kick
        let case_kick = kick_now
      end
      let kick_now = 1000*abs(tap_after-tap_before)
      if kick_now > case_kick_whole
        let case_kick_whole = kick_now
      end
      let kick_now = 1000*(ref_high-ref_before)
      let kick_low = 1000*(ref_before-ref_low)
      if kick_low > kick_now
        let kick_now = kick_low
      end
      if kick_now > case_kick_vref
        let case_kick_vref = kick_now
      end
    end
  end

  * carry the case's counts past the plot
  set case_wrong = "$&case_wrong"
  set case_invalid = "$&case_invalid"
  set case_kick = "$&case_kick"
  set case_kick_whole = "$&case_kick_whole"
  set case_kick_vref = "$&case_kick_vref"
  set case_points = "$&case_points"
  destroy all
  let points[$mode] = points[$mode]+$case_points
  let wrong = wrong+$case_wrong
  let invalid = invalid+$case_invalid
  if $case_kick > kick
    let kick = $case_kick
  end
  if $case_kick_whole > kick_whole
    let kick_whole = $case_kick_whole
  end
  if $case_kick_vref > kick_vref
    let kick_vref = $case_kick_vref
  end
end
end

* report
* Time points are counted over each tran, and also beyond those of the same run without edges.
let decisions = 4*6
let points_per_decision = points[0]/decisions
let extra_points_per_decision = (points[0]-4*idle_points[0])/decisions
let points_per_decision_held = points[1]/decisions
let extra_points_per_decision_held = (points[1]-4*idle_points[1])/decisions
let kick_mv = kick
let kick_whole_mv = kick_whole
let kick_vref_mv = kick_vref
print points_per_decision extra_points_per_decision points_per_decision_held extra_points_per_decision_held
print kick_mv kick_whole_mv kick_vref_mv
print wrong invalid
.endc
.end
