Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults that they could show. A second reading of the plan
added cases R1 to R3. The table keeps each finding, its fix and the bench, row or test that covers it.
"Pending" in the last column means that the covering run is listed in ``signoff/pending`` and does not
exist yet.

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
     - Three-resistor dividers returned to rail_3v6 and vss put every crossing between 1.26 V and 2.16 V.
     - ``benches/comparator_sweep.sp``, run by hand at tt, ss and ff (every crossing switched, 3.1 to 7.0 uA a
       branch, supply under 15 uA); row turn_on on all six rails, met at every corner
   * - DR2
     - A rail_0v6 window leaves the coil_rtn clamp device with 0.6 V of gate drive, so the return current
       flows through substrate junctions.
     - Serious
     - Driven return switch from coil_rtn to vss, closed while any rail switch is closed.
     - ``benches/turn_on.sp`` prints the lowest coil_rtn and the clamp current; row window_charge
   * - DR3
     - An empty rail and the clamped coil both sit at 0 V, so the comparator's offset decides whether a
       fill is ever armed.
     - Serious
     - Timed fill: arm rises at the synchronised fall of phase.
     - Row startup (unmet, see ``doc/failures.md``); the sequencer's directed test (timed fill); the two
       unbalanced-comparator copies are pending
   * - DR4
     - Counting the on-time after the synchroniser makes the shortest window 325 to 425 ns, which
       overfills the dead band and cycles idle rails between fill and bleed.
     - Serious
     - The on-time includes the synchroniser, the bleed threshold sits 60 mV above the service threshold,
       and the model takes the on-time measured at the gates.
     - Row window_charge (sequencer in the loop, rail_3v6 at its shortest count); the other rails, the
       coil-phase sweep and the fill-then-bleed log of regulate are pending
   * - DR5
     - StrongARM kickback moves a high-impedance ladder tap by 28 to 85 mV during a decision.
     - Serious
     - Hold capacitor of about 8 pF on each tap and on vref.
     - Rows threshold and threshold_mismatch (vref through 10 kOhm), which print the kick (3.1 mV at tt
       and 5.1 mV at ff, over the 2 mV budget, listed in ``doc/failures.md``)
   * - DR6
     - Above about 4.1 V of coil peak the well diodes push surplus charge into rail_3v6 that a bleed
       cannot remove.
     - Serious
     - Surplus short of the coil and coil_rtn to vss for whole coil cycles; guard rings on the wells.
     - Row regulate at every corner (unmet); the well-charge bench copy is pending
   * - DR7
     - The idle budget left out the sequencer, which d_cosim does not draw from any supply.
     - Serious
     - The quiescent figure adds OpenSTA's estimate for the synthesised sequencer with the idle run's
       activity, and the stepping counter is held between pulses.
     - Row quiescent, which prints the analog draw and the sequencer's 13.9 uW estimate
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
     - ref_sel is set with each measurement's tap.
     - Row turn_on; row regulate
   * - DR14
     - A stopped clock during a rail_0v6 fill leaves the switch closed and overstresses the tap gates.
     - Minor
     - 1.2 us one-shot in the switch driver; thick-oxide gates on the rail_0v6 taps.
     - The one-shot is measured alone (1.17 to 1.27 us over the corners); the whole-channel deck with a
       stopped clock is pending
   * - DR15
     - Early or held starts begin a pulse with charge left on the electrode.
     - Minor
     - The short lasts at least six steps and start is ignored until it ends.
     - The sequencer's directed test (start during the pulse and the short)
   * - R1
     - A rail that once misses its crossing gets timed fills that can never fire and is locked out.
     - Serious
     - The window counts from arm only where fire is already high at arming, an unfired arm waits for
       the crossing and drops at the next rise of phase.
     - The sequencer's directed test, run as the project row sequencer_cases (lock-out case)
   * - R2
     - The quiescent row can pass while the rail capacitors carry the idle load.
     - Serious
     - The row measures power at the coil pins and from vdd, adds the energy the rail capacitors gave up,
       and starts every rail 5 mV above its target so that the interval holds fills.
     - Row quiescent, which now reads 453 uW and is listed as unmet
   * - R3
     - The surplus short stops the coil, so phase never rises again and the short never ends.
     - Serious
     - During the short the rails are measured in slots of 80 clock periods, and the short ends when
       rail_3v6 falls below its bleed threshold or any rail needs a fill.
     - The sequencer's directed test, run as the project row sequencer_cases (short with phase held low);
       the model's part is pending
