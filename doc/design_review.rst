Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults that they could show. A second reading of the plan
added cases R1 to R3. The first landing was then read as a netlist and its whole-channel decks rerun,
which gave DR16 to DR24, and the plan as changed for them was reviewed once more, which gave DR25 to
DR32. A reading of the landing with the drawn cells gave DR33 to DR50, and the table holds those that
later work covers. T1 and T2 were found by the channel's own window bench, T2 with the tank started
from rest. The table keeps each finding, its fix and the bench, row or test that covers it. "Pending" in the
last column means that the covering run is listed in ``signoff/pending`` and does not exist yet.
Figures are from the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Halving dividers put the crossings of rail_0v6 to rail_1v8 at 0.3 to 0.9 V, below the Bazes
       amplifier's input common-mode window, so out never switches.
     - Serious
     - Three-resistor dividers returned to rail_3v6 and vss (0.30 of the input and 0.28 of rail_3v6)
       put every crossing between 1.19 V and 2.09 V.
     - ``benches/comparator_sweep.sp``, run by hand at tt, ss and ff (every crossing switched); row
       turn_on on all six rails at every corner
   * - DR2
     - A rail_0v6 window leaves the coil_rtn clamp device with 0.6 V of gate drive, so the return current
       flows through substrate junctions.
     - Serious
     - Driven return switch from coil_rtn to vss, closed while any rail switch is closed.
     - ``benches/turn_on.sp`` prints the lowest coil_rtn and the clamp current; rows window_charge and
       window_longest
   * - DR3
     - An empty rail and the clamped coil both sit at 0 V, so the comparator's offset decides whether a
       fill is ever armed.
     - Serious
     - No rail is picked before rail_3v6's first valid reading. Until rail_3v6 first reads above its
       service tap, every other rail is filled a fixed time after the synchronised fall of phase
       whatever the comparator says. A fill that never fires is timed in the next cycle.
     - Row startup; the sequencer's directed test (start-up, timed fill, unfired arm); ``make
       startup_offsets`` (``doc/startup_offsets.md``): start-up with about 3 sigma of comparator offset
       each way met at tt, ss and ff (29.6% at worst)
   * - DR4
     - Counting the on-time after the synchroniser makes the shortest window 325 to 425 ns, which
       overfills the dead band and cycles idle rails between fill and bleed.
     - Serious
     - The on-time includes the synchroniser, the bleed threshold sits 60 mV above the service threshold,
       and each rail's longest window is capped.
     - Row window_charge (every window of rail_3v6 over every phase of the coil against the clock); row
       window_longest; model agreement (pending)
   * - DR5
     - StrongARM kickback moves a high-impedance ladder tap by 28 to 85 mV during a decision.
     - Serious
     - Hold capacitor of about 8 pF on each tap and on vref, and a preamplifier ahead of the latch.
     - Rows threshold and threshold_mismatch (vref through 10 kOhm), which print the kick; rows
       decision_wrong and decision_invalid
   * - DR6
     - Above about 4.1 V of coil peak the well diodes push surplus charge into rail_3v6 that a bleed
       cannot remove.
     - Serious
     - A partial surplus short (DR26) with rail_3v6 bled back into its band; guard rings on the wells.
     - Row regulate at every corner; ``make well_charge`` (``doc/well_charge.md``): 0.34 nC a cycle into
       the wells at 5.0 V and 0.41 nC at 4.5 V (ff), against the 0.1 nC aimed at, so the fix is only
       partly shown (pending item well_charge)
   * - DR7
     - The idle budget left out the sequencer, which d_cosim does not draw from any supply.
     - Serious
     - The quiescent figure adds OpenSTA's estimate for the synthesised sequencer with the idle run's
       activity, and its registers are clock-gated.
     - Row quiescent, which prints the analog draw and the sequencer's estimate
   * - DR8
     - A 10 MHz clock source in a whole-circuit deck forces about 20 time points per period.
     - Serious
     - The clock is generated in the event domain straight into d_cosim.
     - CPU time of each whole-circuit deck, recorded in the README
   * - DR9
     - The window charge ignored the switch resistance and the tuning capacitor, and so came out twice too
       large.
     - Minor
     - Rail switch under 3 Ohm; the model's window equation carries both.
     - Row window_charge; row model_agreement (pending)
   * - DR10
     - A short bench started from a cold tank never reaches the upper rails.
     - Minor
     - Benches start the tank in its steady state.
     - Every coil bench (``benches/channel.inc``)
   * - DR11
     - Small comparator input pairs move turn-on by tens of nanoseconds at the 3.6 V crossing.
     - Minor
     - Input devices of 25 um^2 or more.
     - Row turn_on_mismatch
   * - DR12
     - Minimum-width ladder resistors give 0.39% ratio error at 3 sigma.
     - Minor
     - Ladders at least 0.69 um wide.
     - Row threshold_mismatch
   * - DR13
     - A reference selected only after the pick settles late for the rail measured third.
     - Minor
     - The reference is selected at the rise of phase, which leaves the negative half-cycle to settle.
     - Row turn_on; row regulate
   * - DR14
     - A stopped clock during a rail_0v6 fill leaves the switch closed and overstresses the tap gates.
     - Minor
     - One-shot in each switch driver (1.2 us, 0.76 us for rail_0v6); thick-oxide gates on the rail_0v6
       taps.
     - Rows stopped_clock_open and stopped_clock_rail (``benches/stopped_clock.sp``)
   * - DR15
     - Early or held starts begin a pulse with charge left on the electrode.
     - Minor
     - The short lasts at least six steps and start is ignored until it ends.
     - The sequencer's directed test (start during the pulse and the short)
   * - R1
     - A rail that once misses its crossing gets timed fills that can never fire and is locked out.
     - Serious
     - A timed fill counts its window from arm only where fire is already high at arming; otherwise it
       waits for the crossing and drops at the next rise of phase.
     - The sequencer's directed test (unfired arm and a later cycle)
   * - R2
     - The quiescent row can pass while the rail capacitors carry the idle load.
     - Serious
     - The row measures power at the coil pins and from vdd, adds the energy the rail capacitors gave up,
       and starts every rail 5 mV above its target so that the interval holds fills.
     - Row quiescent
   * - R3
     - The surplus short stops the coil, so phase never rises again and the short never ends.
     - Serious
     - The short lasts one clock period after the synchronised fall of phase (DR26).
     - The sequencer's directed test (surplus short)
   * - DR16
     - In the whole channel at 1% relative tolerance the latch misjudged taps by 5 to 10 mV and hung at its
       metastable point, keeping the previous answer.
     - Serious
     - Whole-channel decks at 0.1%; a preamplifier (gain about 12) ahead of the StrongARM; the latch
       cleared at each decision with a valid output; service only on two valid agreeing decisions, the
       newer taken after the rail's last window and a 3 us blanking time.
     - Rows decision_wrong and decision_invalid (``benches/decision.sp``); every whole-channel deck prints
       its decisions and invalid decisions
   * - DR17
     - A surplus short held for 170 us starved every other rail.
     - Serious
     - Partial shorts (DR26).
     - Rows pulse_energy_tt, pulse_charge_tt and regulate
   * - DR18
     - Lengthened windows overfill the low rails' dead band.
     - Serious
     - Each rail's extra on-time is capped (one period for rail_0v6, two for rail_1v2 and rail_1v8, three
       for rail_2v4 and rail_3v0, none for rail_3v6) and grows only after a fresh valid decision.
     - Row window_longest (``benches/window_limit.sp``); the sequencer's directed test (lengthened
       windows)
   * - DR19
     - window_charge measured whatever state the sequencer reached, at 1% tolerance.
     - Serious
     - The bench holds the other rails in band, loads rail_3v6 so that it is filled every few cycles at
       its shortest window, and walks the coil's phase through the clock period by running the coil
       0.03% slow; each window's charge is the rail capacitor's current over the window.
     - Row window_charge; a tank drained by the other rails, rows window_charge_drained and
       window_charge_drained_mismatch (T2)
   * - DR20
     - vmax lags the coil and sags after every turn-off, so off switches conduct.
     - Serious
     - A comparator-driven pull-up in the gate supply; each switch turned off to rail_3v6 first and handed
       to vmax through a device whose well and off level are on vmax.
     - Rows off_switch_current and off_switch_vmax_lag (``benches/off_switch.sp``)
   * - DR21
     - The prediction is the difference of two large RC products, so each 10 fF on the divider node moves
       turn-on by 2.4 ns.
     - Minor
     - The coil divider lowered to 131 kOhm and the phase-lead capacitor fed through 150 kOhm; 20 fF on each divider node
       moves turn-on by 2.8 ns at most (was 5.7 ns).
     - Row turn_on in ``signoff/kiers.toml``, on the extracted comparator and switch drivers. The
       extracted wiring moves turn-on by more than the 5 ns aimed at: 10 to 22 ns over the coil's slope
       and the corners (``benches/comparator_slopes.sp`` by hand), so the phase lead is set on the
       extracted netlist, and the row's 40 ns is met (20.9 ns at ss in the CI run of 2689548)
   * - DR22
     - coil_rtn swings below ground as a window ends.
     - Minor
     - The return switch opens about 60 ns after the rail switch.
     - ``benches/turn_on.sp`` prints coil_rtn's minimum
   * - DR23
     - The pulse deck trusted device bypass.
     - Serious
     - Bypass off in every deck whose figure is judged; the pulse bench first in the configuration.
     - The README's CPU table
   * - DR24
     - A surplus short ends only on a fill.
     - Minor
     - Covered by DR17 and DR26.
     - The sequencer's directed test (surplus short)
   * - DR25
     - Two decisions a rail do not fit in the negative half-cycle.
     - Serious
     - Taps are read on a fixed grid of two decisions a coil cycle; each tap keeps its last two valid
       decisions; the negative half-cycle only picks and arms.
     - Row regulate at ff; the sequencer's directed test (reads during a step)
   * - DR26
     - Whole-cycle shorts re-fire and stop the tank.
     - Serious
     - The shortest short, from the zero crossing to one period after the synchronised fall of phase, in a
       number of cycles in sixteen that steps with rail_3v6's readings.
     - Row regulate at ff; ``make well_charge``: 110 shorts of 500 to 600 ns in 125 cycles at 5.0 V
       and ff held rail_3v6 between 3.618 V and 3.642 V
   * - DR27
     - The whole-channel decks cost too much at a tolerance that decides correctly.
     - Serious
     - Fewer decisions, fewer transistors in the drivers and electrode switches, and cheaper decisions;
       the drawn drivers' fingers merged into one instance a transistor in the channel's decks.
     - The README's CPU table; ``tests/scripts/test_merge_fingers.py``
   * - DR28
     - Timed fills only under 0.5 V would stall start-up.
     - Serious
     - Start-up fills of every rail but rail_3v6 a fixed time after the fall of phase, for 2 to 6 clock
       periods by the rail's target, at each of the rail's turns until it reads at its target, with dir
       turned over each period so that the driver sets whatever the comparator reads; the comparator's
       dividers fire rail_3v6 at its own crossing with rail_3v6 at 3.1 V at ss.
     - Row startup at every corner; ``make startup_long`` (``doc/startup_long.md``): at ss and a 4.0 V
       peak rail_3v6's own switch closes 44 us after release, but rail_3v6 is still at 3.015 V after
       5 ms (pending item startup_long)
   * - DR29
     - A divider made flat with capacitors gains nothing.
     - Serious
     - As DR21.
     - As DR21
   * - DR30
     - 100 pF alone cannot hold vmax within 0.1 V.
     - Minor
     - As DR20.
     - Row off_switch_vmax_lag
   * - DR31
     - Switching the preamplifier at the decision kicks the taps by about 2.5 mV.
     - Minor
     - The preamplifier is enabled two clock periods ahead of the latch and stays on through the reading;
       its enable kick measures under 0.4 mV.
     - Rows threshold and decision_wrong
   * - DR32
     - DR6's 14 nC a cycle at 5.0 V exceeds what the link can deliver.
     - Minor
     - None needed; the well-charge run measures the diodes' charge.
     - ``make well_charge``: 0.34 nC a cycle at 5.0 V with the short, against 3.3 to 4.3 nC with no sink
   * - DR33
     - turn_on times gate_n at every rail, which cannot conduct at rail_3v6, and times no bleed.
     - Serious
     - turn_on_channel times each window on whichever of gate_n and gate_p switches first, fills and
       bleeds, in the whole channel. ``benches/turn_on.sp`` itself still times gate_n on fills only.
     - Rows turn_on_channel and turn_on_channel_bleed
   * - DR34
     - Turn-on mismatch is shown only at tt, where it is not the worst.
     - Serious
     - Ten mismatch samples at ff in the whole channel, and the phase lead set on the extracted netlist.
       The dividers' mismatch is not reduced.
     - Row turn_on_channel_mismatch: 36.3 ns at worst (extracted, CI run of 2689548)
   * - T1
     - At ff (extracted, 223ff7e) rail_3v6's fills close 47 to 51 ns and bleeds 50 ns after slow
       crossings.
     - Serious
     - amp loaded onto bias, a second Bazes stage against bias, 218 fF lead.
     - Rows turn_on_channel, turn_on_channel_bleed and turn_on_channel_mismatch
   * - T2
     - At 4.0 V, after lower rails drain the tank, rail_3v6's fill fires at the peak, losing 1.18 nC
       (extracted).
     - Serious
     - rail_3v6 is filled only after a quiet look finds the coil above it.
     - Rows window_charge_drained, window_charge_drained_mismatch (pending), sequencer_cases
