# Design failures

Each entry is a failure met while building the channel, with its cause and its fix. Runs are at the
typical corner on the schematic unless an entry says otherwise.

## StrongARM input pair too long
A 6/2 um PMOS input pair pulled its drains to -0.7 V as the channel formed, which forward-biased the
reset junctions, and at ss no decision came within 8.5 ns. The pair is now 24/0.5 um with 0.15 um latch
devices and an 8 um tail.

## Tap gate in series with one StrongARM input only
The tap_mux gate in series with the tap input, with nothing in series with vref, turned the kickback
into an offset of -0.6% on every rail and -1.1% on rail_0v6. A matching always-on gate now sits in
series with the vref input inside the StrongARM.

## Thick-oxide fingers out of the model's range
An nfet_g5v0d10v5 of w=20 with nf=4 (5 um fingers) stopped ngspice at ss with "Pclm is not positive".
The device now uses nf=2.

## Threshold bench read a small negative voltage as a failed decision
The threshold search treated a read of -3e-8 V on below as a failed measure. The check now uses a
placeholder of -1 tested below -0.5.

## Electrode switch too narrow at the 2.4 V position
At 55/75 um the switch measured 156 Ohm at the 2.4 V position, where the NMOS is nearly off, not at
1.8 V as estimated. The PMOS was widened to 160 um (70.7 Ohm at tt, 72.8 Ohm at ss).

## Wide adc_bridge into d_cosim crashed ngspice
ngspice 45 read past the port array of a 22-bit adc_bridge feeding d_cosim and crashed or not
depending on the memory layout (seen with valgrind). The channel now uses one bridge per bit.

## d_cosim vector order
With a [22:0] input vector, Icarus under d_cosim put the first net of the port list on in[22]. The
wrapper's vectors ascend, so list position K is bit K.

## .func argument read as a node
In the dead-time bench a .func argument used as v(gn) was read as a node name and the operating point
failed. The expressions are written out in full.

## Co-simulator asked to step back in time
The first whole-channel runs printed "time reversal in Icarus Shim VPI": when a sequencer output
changed inside a long analog step, d_cosim cut the step back, and a retried step that fell short of the
change asked Icarus, which cannot step back, for an earlier time. The sequencer's outputs now leave
50 ns after the clock edge and the whole-channel decks never take a step longer than that, so no step
is ever cut back behind the co-simulator.

## Whole-channel decks too slow
The first whole-channel deck took 82 s of CPU for 20 us (about 1,300 time points a coil cycle and
6 ms an iteration for some 750 transistors), which puts an 11 ms pulse near 12 hours. Looser
tolerances for the whole-channel decks (0.5% relative, device bypass), simpler level shifters and
electrode switch drivers, and the bounded step above brought it down; the README records what the
pulse deck now takes.

## Rails filled bottom-up starved the 3.6 V rail
In the turn-on bench, with the rails filled from rail_0v6 upward, rail_3v6 never fired at a 4.0 V peak.
Each fill drains the tank, which needs about 51 us to recover, so the coil no longer reached 3.6 V. The
bench fills from the top rail down.

## Expected crossing taken from the open-circuit peak
At a 5.0 V peak the bench's arm, timed from the open-circuit peak, fell 75 ns after the real 3.6 V
crossing, because the well diodes hold the coil near 4.2 V. The bench times arm from a peak of
min(vcoil, 4.2 V).

## One-shot twice too long
The first one-shot lasted 2.2 us, not 1.2 us, because res_high_po_0p35 is about 0.94 kOhm/um, twice
what was assumed. The resistor was shortened.

## Comparator self-bias loop with 41 degrees of margin
The bias node (about 20 fF) sat too close to the poles at the tail nodes. A 33 fF MIM capacitor on the
bias node gives 62 degrees.

## Comparator too slow with small inputs
With 5/5 um inputs and 4 um tails the branches carried about 3 uA and crossing to out took 46 to 59 ns.
Inputs of 10/2.5 um and 2 um tails bring it within budget.

## Sweep drove the coil input negative
The first comparator sweep read 16 uA of supply because its linear ramp drove the coil input to -1.5 V,
which the clamped coil never reaches. The sweep uses a half sine from a held 0 V.

## Start-up measure with no crossing
comparator_startup printed nothing when the current was already settled, because a `meas when` fails
without a crossing. The last time outside the band is computed from the vectors instead.

## Return switch late against the rail switch
In the slimmer clamp the return switch's gate reached half swing 0.17 ns after gate_n. Wider NOR6
pull-downs and a wider NAND pull-up bring it between gate_n and gate_p.

## Crossing search cut short by rounding
At ff and 5.0 V the turn-on bench found no crossing on one rail, because a `$&` substitution rounds the
search's end to six digits and the switch had turned on within picoseconds of the crossing. The search
now ends 20 ns after the switch starts to turn on.

## Idle activity bench clocked on the wrong bit
The sequencer's idle power bench drove the d_cosim wrapper as if its vectors descended, so the clock
reached the below input and the estimate was OpenSTA's default activity (67 uW). With the bits in the
wrapper's order and the clock gates, the estimate is 14.1 uW.

## Sequencer clocks free-running
The first sequencer had 162 flip-flops on the free 10 MHz clock, about 57 uW of clock-pin power
against a 25 uW budget. Nine clock gates and dropped resets leave six synchroniser flops on the free
clock.

## False surplus shorts at a 4.0 V peak
In the first quiescent run rail_3v6 fell from 3.605 V to 3.33 V in 1 ms and the row read 1,155 uW. The
StrongARM read the bleed taps of in-band rails as above their thresholds, so the sequencer shorted the
coil as if rail_3v6 were in surplus, and the coil never again reached 3.6 V to refill it.

## Off rail switches leak while the coil is above rail_3v6
A rail switch's PMOS gate is held off at rail_3v6, but the coil rises above rail_3v6 until the well
diodes clamp it near 4.2 V. Its 5 mm PMOS then conducts below threshold from the coil into its rail:
6 nA at a 3.8 V coil, 2 uA at 4.0 V and 0.33 mA at 4.2 V (DC, tt). In an idle run at a 4.0 V peak
rail_0v6 rose 53 mV in 200 us. The fix is to drive each gate_p's off level from the higher of the coil
and rail_3v6, through a small pair that picks the higher of the two, so that no PMOS sees a positive
source-gate voltage. The new gate_supply block does this for the six drivers. It cuts the leak into an
off 0.6 V rail at a 4.5 V peak from 125 uA to 1.56 uA at tt (83 to 1.69 uA at ss, 190 to 1.56 uA at ff).
The rest comes from vmax lagging the rising coil by 0.3 to 0.45 V, and stays listed in
`signoff/pending`.

## StrongARM decisions left unresolved in the whole channel
In the whole-channel decks about a quarter of the StrongARM's decisions with the tap 5 to 10 mV from
vref never resolve: both outputs sit near 0.85 V for the whole 100 ns clock pulse, the SR latch keeps
the previous tap's answer, and a rail in band is filled or bled. It happens with the decks' 1% tolerance
and device bypass and, less often, at 0.1% tolerance without bypass and with 5 ns steps. The tail's kick
reaches the tap input about 20 mV harder than vref at the start of the decision, which leaves the pair
almost balanced. The threshold bench, which steps at 50 ps and decides from a known state, does not
show it. The sequencer now decides a second time before any fill or bleed and acts only on two
agreeing answers, which turns most unresolved decisions into no service. The StrongARM itself
needed a preamplifier and a valid output, which the entries below describe.


## Switch driver set without its condition in the whole channel
In a whole-channel regulate run the rail_1v8 driver set its latch as soon as arm rose for a bleed,
with out high and dir high, and held the switch until its one-shot ended 1.2 us later, so a bleed
filled rail_1v8 by 87 mV. The same driver alone, even with the decks' tolerances and the same input
waveforms replayed, does not do it. The whole-channel run repeated without ngspice's device bypass
shows no such window. Device bypass is off in every whole-channel deck.

## Gate supply lagging the coil
The first gate supply (a 100 um PMOS from the coil and 90 pF on vmax) lagged the coil by 0.6 V and cut
the leak only from 125 to 46 uA, because the PMOS from the coil has at most 0.8 V of gate drive. A
3 mm device and 18 pF bring it to 1.5 uA. A 100 um device from rail_3v6 let vmax dip to 3.23 V when a
low rail's switch turned off, and 300 um holds 3.37 V.

## Whole pulse with the rails not held
The first whole pulse on transistors (before the gate supply and the second decision, with device
bypass) gave 88.0% of the linear source's energy and 0.31 uC in the smaller phase. The return rail
rose from 1.83 V to 2.59 V and rail_3v6 fell to 3.21 V, because the faults above filled and bled rails
in band. It stays listed until the loop holds the rails in the whole channel.

## Whole-cycle surplus short replaced
The whole-cycle short starved every other rail while it lasted and, once rail_3v6 stayed above its
bleed tap, shorted cycle after cycle until the tank collapsed. The short is now partial and starts
in the late negative half-cycle.

## Short raised after the fall of phase dumped the tuning capacitor
A short that started at the synchronised fall of phase found the coil already 0.5 to 1.4 V up, so
each one dumped 8 to 34 nJ of the tuning capacitor into the switch. In a 2 ms pulse slice at tt two
periods of short a cycle brought the coil's peak from 4.4 V to under 2.1 V, and no upper rail could
be filled. The short is now raised in the late negative half, where the clamp already holds the
coil at 0 V, and the clamp closes its return side only once coil_rtn falls below about 0.9 V.

## Shortest short took a tenth of the tank's energy
The tank loses about 31% of its energy a cycle to its own resistance, so any extra loss of a few
percent moves its peak by as much. Even one period of short, with the return side closed at 0.9 V,
took about 28 nJ a cycle against a surplus of a few nanojoules at 4.5 V, and the peak fell from
4.4 V to about 3.2 V. The sequencer now shorts a number of cycles in sixteen, each for the shortest
time, set by a level that steps up and down with rail_3v6's readings.

## Short level wound up while rail_3v6 sat above its bleed tap
rail_3v6 comes down only through its own load of about 20 uA, so once the diodes had lifted it past
its bleed tap it stayed there for tens of cycles after the surplus had stopped, and the short kept
growing. rail_3v6 is now bled like any other rail, which brings it back into its band within a few
cycles. The bled charge goes to the tank, and the short then removes it.

## Charge left on the mux output moved the next reading
The tap mux output and the preamplifier's input hold about 180 fF at the last tap's voltage. At
rail_0v6, whose two taps sit about 55 mV apart, connecting the next tap moved its hold capacitor by
up to 1.3 mV, which decays with the ladder's 2.4 to 4 us time constant, and 8 of 30 threshold samples
at ss failed the bench's 0.4% sequence check. The sequencer now selects each tap right after the
previous decision, 3.6 us before it is read, and the threshold bench follows that timing.

## Sequencer idle estimate of 30.7 uW
In the split sequencer the service's per-rail history registers were clocked whenever any rail read
inside its band, which is almost always. Their clock gate now opens only when a register changes,
and the idle estimate is 13.7 uW.

## Rails pulled below ground at start-up
With rail_3v6 at 3.0 V the comparator cannot see the crossings of nearly empty rails, and fills
armed in the negative half fired on its offset while the coil sat near 0 V, pulling rail_0v6 and
rail_1v2 to -0.09 V in a 1 ms start-up slice at tt. Until rail_3v6 first reads above its service tap,
every other rail is now filled a fixed time after the synchronised fall of phase, whatever the
comparator says.

## Stopped clock lifted rail_0v6 to 0.72 V
With the clock stopped 100 ns into a rail_0v6 fill, the 1.2 us one-shot let about 140 nC into
rail_0v6, from 0.58 V to 0.724 V at tt. rail_0v6's driver now has a shorter one-shot (0.76 us at tt),
which is still longer than any window the sequencer gives that rail, and the rail stays at 0.684 V.

## Longest rail_0v6 window over 80% of its band
At a 5.0 V peak and ff the window_limit bench measured 51.6 nC in rail_0v6's longest window with two
extra clock periods, 86% of its 60 mV band. rail_0v6 now gets one extra period at most.

## Co-simulator does not survive a second analysis
A window_charge deck that stepped the coil's phase with alterparam and reset, or with alter and a
second tran, lost d_cosim's ports ("mismatched XSPICE/co-simulator input counts: 24/0"). The deck now
runs one analysis with the coil 0.03% slow against the clock, so the crossing walks through every
phase of the clock and each of about twenty windows is measured.

## Preamplifier with an NMOS pair kicked the taps
An NMOS input pair moved its source node by 0.35 V at enable and pulled 13 to 26 fC from the taps,
about 3 mV on an 8 pF hold capacitor. The pair is now low-Vt PMOS, about 1 fC.

## Resistor-loaded preamplifier short of its gain
With about 0.5 V of output headroom a resistor-loaded PMOS pair reached a gain of only 7.5 to 10.5.
Diode loads with a cross-coupled pair at 0.85 of the diodes' width give about 12.

## Preamplifier remembered the last answer
The cross-coupled loads held the last answer on the outputs for microseconds after the tail stopped,
which biased the next decision by nearly 1 mV. A low-Vt PMOS now shorts the outputs while disabled.

## Latch hang read as valid at ss
Standard-Vt pull-ups in the undecided detector switched off with both outputs at 0.8 V, so a hang
read as a decision. The pull-ups are low-Vt.

## Fast latches decided wrong at the whole-channel tolerances
A latch that regenerated in a fraction of a nanosecond gave wrong answers for taps 1 mV from vref,
because at reltol 1e-3 a trapezoidal step longer than twice the regeneration time constant flips the
outputs' difference, and such steps follow the bridge's edges. The same runs at reltol 1e-4 and 1 ns
steps decided right. The latch now drives 200 fF outputs straight from its input pair and regenerates
in about 4 ns, and its outputs return to ground through 1 MOhm.

## Decisions cost 90 time points each
In the pulse deck the preamplifier's enable, the latch's slow regeneration and its fast reset took
about 90 time points a decision, two decisions a coil cycle. With the new latch and the preamplifier
held on through a pulse a decision costs about 45.

## Driver latch set early on slow comparator edges
In the slimmed switch driver the one-shot resistor was the only hold-high, so the set stack won at a
lower out level and rail_1v2 turned on up to 2.5 ns early. The weak keeper PMOS is back.

## Timed-out driver latch not cleared through arm_b
The NMOS path from arm_b lifted latch_b only to 1.4 V while the resistor pulled it toward the empty
timing capacitor, and a spurious window followed. An explicit arm clear PMOS was added.

## Return switch hold drained the turn_on tank at start
With every gate at 0 V the clamp sees a window, and the slowed return switch shorted coil_rtn at the
coil peak for about 100 ns, so rail_3v6 never crossed at tt and 4.0 V. The return switch's pull-ups
are fed through a PMOS gated by coil_rtn.

## Gate supply comparator 30 to 50 ns late
The long-channel stacks at about 1 uA needed 50 to 100 mV of overdrive, so vmax lagged the coil by 80
to 110 mV. A 0.29 pF lead from the coil to the sense node brings the lag to 22 to 35 mV.

## Hand-over gate leaked at the well-diode clamp
With vmax at 4.47 V the rail-level hand-over device saw 0.87 V of source-gate voltage, up to 1.6 uA
per driver at ff. It is now 1 um wide and long, 53 nA at its peak.

## Faster coil divider fired rail_1v2 early
A 100 kOhm coil divider with its phase-lead capacitor alone followed the coil's steep rise as the clamp lets go and
fired rail_1v2 up to 47 ns early at ss and 5.0 V. The phase-lead capacitor now has 150 kOhm in series.

## Low-impedance reference divider made every rail early
Lowering the reference divider as well removed the amplifier's kick into it, made every rail 10 to 20
ns earlier (51 ns early at ss and 5.0 V) and cost about 7 uA. The reference divider stays at 238 kOhm.

## Forced fill right after reset overfilled rail_0v6
In the first CI run window_longest read 80.7% to 91.7% (tt worst): the largest window was rail_0v6's
first fill, 55 nC in 200 ns at 10.5 us, a forced start-up fill taken before rail_3v6 had ever been read,
which closed on a coil already about 1.7 V up and emptied the tuning capacitor into the rail. No rail is
now picked before rail_3v6's first valid reading, so a fill is forced only when rail_3v6 is known to be
low. window_limit then read 59.6% at tt, 59.8% at ss and 62.1% at ff (signoff sim, schematic).

## First reading after reset taken with no tap selected
The reader's tap register held tap 0 in reset while its select lines held no tap, so the first slot's
decision, made on a floating mux output, was stored as rail_0v6's reading. Tap 0 is now selected in
reset.

## Start-up left rail_3v0 under a quarter of its target
The first CI run read startup 17.1% to 23% (ss worst). In an 800 us slice at tt (new sequencer, schematic)
rail_3v6 stayed at 3.04 to 3.07 V, so the start-up fills never ended: the forced fills, closed on a coil
about 1.2 V up, each dumped up to 60 nC of the tuning capacitor, the coil's peak sagged from 3.9 V to 2 to
3 V, and rail_3v6 neither crossed nor took diode current. Each low rail was filled only about once in 14
coil cycles, because its tap is read once in 8 and because an arm of rail_3v6 that never fired left the
turn on rail_3v6, so rail_3v6 took every pick until a lower rail read low again. Closing the forced fills
one period after the short instead of three was tried and was worse: at a coil within about 0.5 V of the
rail the comparator's answer, which sets the switch's direction, flipped before the switch was set, and
most forced arms gave no window. A rail whose arm did not fire now still has had its turn, and the forced
windows grow with the rail's target (2 to 6 clock periods).
A forced window now also leaves the rail's readings fresh, so that the rail is filled again at its next
turn until a reading finds it at its target. With both changes the start-up bench read 25.4% at tt and
21.8% at ss (signoff sim startup, schematic), against 19.9% at tt before them.

## Forced start-up arms that never closed
In an 800 us start-up slice at tt about half of the forced arms gave no window. A forced fill sets dir
to the opposite of the comparator's sampled answer so that the driver sets at once, but near a low
rail's crossing the answer turned in the period between the sample and the arm, so out equalled dir when
arm arrived. A forced window now turns dir over every period; once set, the driver's latch ignores dir.
The start-up bench then read 34.2% at tt and 29.9% at ss (signoff sim startup, schematic), against 25.4%
and 21.8% without it.

## Return rail over its band after the rail turn change
In the CI run of the change above regulate read 171.8 mV at tt (71.3 at ss, 71.7 at ff): rail_1v8, which
takes the electrode's current during the first steps, rose to 1.97 V. The turn had been made to pass on
after any service that ended without a window, so a bleed of rail_1v8 that did not fire in one cycle
waited for every other rail that was out of band. Only a fill that was armed and never fired now gives
up its turn; a bleed keeps it, as before the change.
That change did not move the figure: regulate at tt read 171.782 mV again on the revision with it
(signoff sim regulate, schematic), and 71.3 mV at ss and 71.7 mV at ff. A 200 us slice at tt showed no
service before 187 us, as expected with every rail started inside its band, so the overfill of rail_1v8
comes later in the run; its cause was not found then (it is traced in "Armed driver's latch set within
one time step" below).
The same regulate netlist at tt, run with plain `ngspice -b` outside signoff with a longer save list and
no measurements, read rail_1v8 at most 1.871 V over the whole 3 ms (71 mV), with rail_1v8 an ideal 1 uF
capacitor: the 1.97 V overfill is an event that the run meets or misses with small numerical changes, so
regulate at tt is marginal rather than failed in every run. Which service sequence lets rail_1v8 take
about 100 nC more than its bleeds remove is not found yet.

## Switch driver's substrate ring with vias on every side
The first drawing of the switch driver failed Magic's and KLayout's DRC at the four corners of the
substrate ring round the block (mcon spacing under 0.19 um, metal1 under 0.14 um wide), because the
kit's guard_ring procedure runs each side's via strip into the corner. The ring now has vias on its
left side only, where vss enters from its track.

## Switch driver's gate bars 0.065 um from the stripes
The same drawing gave 646 metal1 spacing errors in Magic (92 in KLayout) between the stripe ends and
the gate bars. The devices were generated with the bottom gate contacts left out (botc 0), and the
kit's MOS generator then widens the ring on that side and moves the device off the ring's centre by
half of that, so the stripes and pads sat about 0.07 um from where the script put the bar. Every device
now keeps both rows of gate contacts and stays centred in its ring, and only the top row is wired.

## Comparator ports labelled off their metal
The first extraction of the drawn comparator found port coil without two resistor ends and port ref
without one. Their labels sat 1 um below trunks that stopped at the divider tracks, so each label named
a floating point. The coil and ref trunks now run down to the foot of the block, where the labels sit on
them.

## MIM top-plate via stacks too close to the capacitor
Magic's rules flagged the metal3 pads of the via stacks that take xc_lead's and xc_bias's top plates
down to metal2: they stood 1.3 um from the MIM layer, against 1.34 um to unrelated metal3 (capm.11), and
each pad was under the 0.24 um^2 minimum area. The stacks now stand 2 um from the MIM layer with
0.6 um square pads. The corners of the substrate ring also lacked local interconnect past their tap
contacts (li.5), so the ring's contacts now stop short of the corners.

## Layout script drew over its last result
Run a second time in build/layout, the Magic script loaded the comparator.mag of the previous run and
painted over it, so a moved wire left its old copy behind. The script now deletes comparator.mag before
it starts.

## Loop bench could not open the extracted strap
comparator_loop opened the self-bias loop with `alter r.xcomparator.rstrap`, which fails on the
extracted netlist because signoff renumbers its devices (the strap is R5 there). The bench now opens
the strap through the sheet resistance of its model, sky130_fd_pr__res_generic_m1, which only the strap
uses in that bench, and restores the kit's value after each rail level. On the schematic at tt the
margins matched the old bench to the printed digits (61.72 deg worst).

## Drawn comparator held to the schematic by its load
With the switch driver listed as a cell without a layout, signoff judged comparator_loop on the
schematic ("switch_driver has no layout yet") and failed the row. The comparator's configuration now
lists the comparator alone, and the two drivers that load it come from the deck's own include.

## Drawn comparator slow at turn-on
With the first routing, turn_on at tt on the extracted comparator (schematic drivers, `signoff sim`) read 37.87 ns at
rail_0v6, against 21.51 ns on the schematic, and rail_1v2 to rail_2v4 turned on 24 to 29 ns later.
Runs with chosen nets' wiring removed from the extracted netlist put most of it on amp, the
amplifier's high-impedance output: 21.6 fF of wiring, 4.1 fF of it to amp_b, which inv1 multiplies.
Without amp's wiring rail_0v6 read 28.05 ns and rail_1v2 -0.09 ns. amp now runs alone on one track
between the NMOS and PMOS rows, with stubs of a few um (9.8 fF), and the two divider nodes no longer
share a track edge. turn_on at tt then read 32.22 ns at rail_0v6 and 4 to 23 ns at the other rails.
The rest is spread over coil_div (62 fF, 13 fF of it to lead beside xc_lead), the tail_p well (29 fF to
the substrate), bias and the output inverters, none of which alone moved the worst rail by more than
4 ns. With both cells extracted in the channel (`signoff sim` of signoff/kiers.toml with both layout keys,
commit 03a44e0), turn-on moves by 3 to 14 ns over the corners and peaks against the schematic, against the plan's
5 ns; the turn_on row is met (36.4 ns at worst). Lowering the divider node's impedance further, or
centring the phase lead on the extracted delay, is the next step; the shift stands in the pending list.

## Return rail overfill traced to one switch close
The regulate run at tt that reads 171.8 mV was repeated under `signoff sim` with the sequencer's state
dumped from the co-simulator, which leaves the analog solution unchanged (171.782 mV again). rail_1v8
does not creep up: it jumps from 1.871 V to 1.965 V within 1 us at 2171.4 us, about 94 nC in one event.
The sequencer had armed a bleed of rail_1v8 at 2170.95 us, 0.29 us after it saw the rising crossing, and
the rail's switch closed about 0.4 us later with the coil near 3.9 V, so the tuning capacitor and the
tank current went into the rail. The comparator's output, as the sequencer sees it through its level
shifter, stayed high from the rising crossing (2170.66 us) to the falling one (2173.10 us), and dir,
sel and arm did not change. The driver's latch was therefore set by a pulse on out or outb too short
to reach the sequencer, or inside the driver. The same netlist run with 24 more nodes saved took a
different numerical path and held rail_1v8 under 1.871 V: in its 27 bleeds of rail_1v8 the armed
driver's latch_b never fell by more than 10 mV before the falling crossing, and out never fell while
the coil was 0.8 V or more above the reference. The close could not be caught with the nodes saved, so
its cause was not mended then; the next note traces it and gives the change that met the row.

## Armed driver's latch set within one time step
The same regulate netlist at tt that signoff sim wrote for the trace above (schematic; circuits and
sequencer as on ff51b36) was run again with plain `ngspice -b` in its own folder, with its header and options, stopped at 2.18 ms, once as written and once with 23 more nodes
saved; both took the same path as the signoff run (rail_1v8 at 1.968 V at 2.18 ms, 168 mV). The saved
nodes show the close: at 2171.343 us the coil was at 3.590 V and rising, 57 mV below vmax, with
rail_1v8's bleed armed; at the next time point, 13.8 ns later, rail_1v8's driver had set (latch_b from
3.646 V to 0.239 V, latch to 3.601 V, gate_n2 to 3.416 V) and the coil had been pulled down to 3.284 V.
Over that step out stayed at 3.64 V and outb at 0 V, dir_h at 3.65 V and dirb_h at 0 V, so neither set
path of the driver had its gates on; the steps before it were 50 ns long, the deck's largest. While a
driver is armed, set_sel sits at arm_b's 0 V and its latch holds either state, and the step in which
the coil reached vmax, where the gate supply hands vmax over to the coil, ended in the set state with
no input that sets it. This is a numerical path through the bistable armed latch, not a function of
the circuit's inputs, and it can come wherever a driver is armed over a large step with a hand-over in
it.
Three attempts at the regulate row at tt, each run with `signoff sim signoff/kiers.toml regulate`:
1. The turn change of the note above (a bleed that did not fire keeps its turn): 171.8 mV, unchanged.
2. A bleed is armed only about a quarter of a coil cycle after the fall of phase, near the coil's peak
   (18 clock periods after the synchronised fall, while the comparator still reads the coil above the
   rail), instead of as soon as the rising crossing is seen. The bleed's switch closes at the falling
   crossing as before, so the window and its charge do not change, but the armed driver no longer
   waits through the rising slope, where the coil passes rail_3v6 and vmax is handed over. On the
   schematic (`signoff sim` on ff51b36 with the sequencer change only): 72.1 mV at tt, 70.3 mV at ss
   and 70.6 mV at ff. The sequencer's
   directed test checks that a bleed is armed within 0.2 us of the stand-in coil's peak.
3. The same with the drawn comparator and the drawn drivers in every deck (below): 73.1 mV at tt,
   71.8 mV at ss and 73.1 mV at ff in the CI run of 5e96be7, met. The drawn cells alone, without the
   later arm, also read 70.75 mV at tt (`signoff sim` on ff51b36 with the merged drivers), so the figure
   does not tell which of the two changes kept the flip away in that run.
The falling slope also holds a hand-over, so the change makes the flip less likely without ruling it
out, and no deck yet checks for a close while neither set path is on.

## Well diodes still conduct under the partial short
`make well_charge` (idle channel at ff, drivers drawn) put 0.34 nC a coil cycle into the rail switches'
wells at a 5.0 V peak and 0.41 nC at 4.5 V, against the plan's 0.1 nC and the 3.3 to 4.3 nC that the
diodes carry with no sink. rail_3v6 stayed within 3.618 V to 3.661 V. The short's level follows
rail_3v6's readings only, and at a 4.5 V peak rail_3v6 stays inside its band, so 23 cycles of 125 were
shorted and the coil still peaked at 4.45 V, above the diodes' knee at rail_3v6 plus about 0.7 V. The
short would have to follow the coil's peak as well to bring the diodes under 0.1 nC. Not mended; the
figure stands in the pending list.

## Extracted drivers double the whole-channel decks' cost
With the comparator and switch drivers simulated from their extracted netlists (`signoff sim` of
signoff/kiers.toml with both layout keys, commit 03a44e0), regulate at tt took
3,515 s of analysis against 1,874 s on the schematic, for about the same number of iterations (741,086
against 752,890): 4.7 ms an iteration against 2.5 ms. Each extracted driver holds its wide devices as
46 finger transistors against 21 in the schematic, and the comparator's dividers become 86 resistor
units, so the six drivers alone add about 150 transistors to the channel's 374. The pulse deck, at
94 CPU minutes on the schematic, would not finish within CI's time, so the channel's configuration keeps
the schematic cells and the drawn cells' rows are judged in their own configurations.
Mended by merging each transistor's fingers into one instance with m (scripts/merge_fingers.py, `make
extracted`), as Magic's `ext2spice merge` does, with each copy given the mean of the fingers' junction
areas and perimeters so that every net keeps its junction and wiring capacitance. Each driver then holds
22 transistors, as in its schematic, and `signoff/kiers.toml` gives the drivers these netlists through
`extracted`, and the comparator signoff's extraction with its single transistors given their schematic
names (scripts/name_devices.py), so that comparator_startup can still probe the tail. regulate at tt on
them (`signoff sim` on ff51b36 with the merged drivers, the comparator from signoff's extraction, three
other decks running beside it) took 1,457 s of analysis for 743,428 iterations, 1.96 ms an iteration;
the schematic netlist of the trace above (plain ngspice, stopped at 2.18 ms, one other deck beside it)
took 1,092 s, about 1,500 s for the whole 3 ms. In the CI run of 5e96be7 regulate at tt took 1,889 s
with the cores full, against 2,044 s on the schematic in the CI run of 8a629de.

## Start-up bench could not probe the extracted comparator
With the drawn comparator in the channel's configuration, comparator_startup gave no value at any corner
(`signoff sim` on ff51b36 with the layout keys): it reads the tail's current as
@m.xcomparator.xp_tail..., and signoff's extraction numbers its devices (the tail is X80 there). The
comparator's netlist for the channel now gives each transistor that is drawn as one device, and matches
exactly one schematic device by model, size and nets, its schematic name (scripts/name_devices.py);
split units keep their numbers. The row then read 0 us at tt, ss and ff, and comparator_loop read the
same margins as on signoff's own extraction (63.73 deg at tt).

## rail_3v6 not filled within 5 ms at ss and a 4.0 V peak
`make startup_long` (ss, 4.0 V peak, drivers drawn) saw rail_3v6's own switch close first 44 us after
release, so its crossing is inside the comparator's window from the start, but rail_3v6 was still at
3.015 V after 5 ms, while rail_1v8 to rail_3v0 rose to 1.54 V, 1.67 V and 1.77 V. rail_3v6 gets one pick
in turn with five rails that are filled every cycle while rail_3v6 reads low, and its own fills only
about carry its load over that time. The start-up row (every rail at 25% after 2 ms) is met, but the
channel does not reach its targets within 5 ms here. Not mended; a longer run, or giving rail_3v6 the
pick more often during start-up, is the next step. It stands in the pending list.

## Turn-on late at rail_3v6's slow crossings
The whole-channel turn_on_channel bench, which times every window from 20 us on, found rail_3v6's
windows late at ff with the drawn comparator of commit 223ff7e (`signoff sim`, 4.0 V peak unless
stated): fills 38 to 47 ns after the crossing with 200 uA drawn from rail_3v6 (state 1), 38 to 51 ns
with the rails started just off their bands (state 3), and bleeds 47 to 50 ns after the coil fell
through the rail from the well-diode clamp at a 5.0 V peak (state 2). The block turn_on bench had read
36.4 ns at worst, because it fills rail_3v6 once from a full tank, on a slope of about 1.4 mV/ns, and
times no bleed.
The cause was the first stage's output. Before a rising crossing amp sat at its lower limit, about
1.0 V, and before a falling one near 3.2 V, while inv1 switched near 1.65 V. With a few millivolts at
the inputs the amplifier's small differential current had to slew amp's 25 to 30 fF over that
distance, and the phase lead's advance, proportional to the slope, is smallest where the slope is. On
`benches/comparator_slopes.sp`, run by hand at ff with the extracted comparator of 223ff7e, a coil peaking
20 mV above a 3.6 V reference turned out 117 ns after the crossing. In trial decks with the same coil
waveform, twice the tail current moved it by 4 ns on the schematic, and taking amp's wiring out of the
extracted netlist by 34 ns.
The comparator now loads amp onto bias through 190 kOhm (xr_load), which holds the first stage's gain
to about 8 with its pole near 3 MHz, and a second Bazes stage compares amp with bias, so that the
threshold sits at the first stage's own balance. The faster comparator needed less lead, so xc_lead
went from 290 fF to 218 fF, set on the extracted netlist. The same bench then read -17 to 17 ns over
every slope, both directions and the three corners on the extracted netlist of commit 6f74fc1 (-38 to
6 ns on its schematic), and turn_on_channel at ff read 19.5 ns in state 3 and 15.3 ns in state 2, and
12.0 to 17.0 ns in three mismatch samples of state 2 (`signoff sim` on the extracted cells of 6f74fc1). The second stage adds its own self-bias loop, which comparator_loop opens at
rstrap2 and comparator_startup follows through xp_tail2.
The load and the second stage raise the quiescent figure at tt from 100.0 uW (CI run of 5e96be7) to
113.8 uW (CI run of 2689548). In trials on the schematic with the same coil waveforms (decks not kept),
a 120 kOhm load was flatter over slope but drew 2 uA more from rail_3v6, and 480 kOhm left slow
crossings 30 ns later than steep ones.
In the first CI run of the bench, one of the ten mismatch samples at ff stayed in the start-up mode,
because rail_3v6 never read at its service tap, and its 20 timed windows closed a fixed time after the
fall of phase, most with no crossing of their rail, which the bench counted as 4,000 ns. Those windows
are not fired by the comparator, so the bench now tells them by dir, which the sequencer turns over
every clock period only in them, counts them apart and leaves them out of the turn-on figures. Their
own fault stands in the pending list.
In the CI run of 2689548 every turn-on row was met: turn_on_channel read 23.4 ns at worst (ss, state
3), turn_on_channel_bleed 15.3 ns (ff), the ten mismatch samples at ff 18.8 to 36.3 ns, and turn_on
20.9 ns.
The bench's step and tolerance were checked at ff in state 3: 0.01% relative tolerance on the old
comparator, and a 2.5 ns largest step on the new one, moved no window by more than 0.2 ns (plain
ngspice on the decks that `signoff sim` wrote).
The extracted wiring still moves turn-on on `benches/comparator_slopes.sp` by 10 to 22 ns, about half
of it from ref_div's 44 fF, against the plan's 5 ns, and stands in the pending list.

## Second comparator stage in the layout
- Run along bias's existing PMOS track to the second stage, bias ran 30 um beside coil_div's track,
  which goes on to xc_lead, and the coupling from bias to coil_div rose from 10.1 to 12.4 fF. The
  second stage now takes bias on a height of its own (10.5 fF).
- xr_load's units fit only in the array row, about 32 um above amp's track. Laid along the channel
  under the arrays, amp would have run beside coil_div and ref_div, so its end drops straight down
  and the second stage is placed from the load's unit positions.
- The planted fault that moves the phase lead to the reference divider routes xc_lead's bottom plate
  onto ref_div's PMOS-channel height. Giving that height to a second-stage net would have shorted it
  to ref_div in the patched copy only, so the fault would have stopped matching its schematic. The
  height stays free right of the pairs.
- Widening xc_lead to 9 um gave 6 Magic DRC errors (MIM spacing to via2 and metal3), because the
  bottom plate's tap was placed from a width of 7 um written into the script. The tap now follows
  the capacitor's width.


## rail_3v6 filled at a peak that barely passes it
With the rails started just off their bands, rail_3v6 loaded by 24 kOhm and the tank started from
rest at a 4.0 V peak, the lower rails' services came while the tank built up, and at rail_3v6's turn
the coil passed rail_3v6 by only a few millivolts, 2.04 to 2.06 us after leaving 0 V, at its peak. The
fill was armed whatever the tank held, the comparator fired at the peak, and the window, counted from
fire in clock periods, stayed closed while the tank current turned: on the sequencer of bf1dd8d the fill
took 0.20 nC (ss), 0.12 nC (tt) and 1.18 nC (ff) back from rail_3v6, and its close was timed -57.7 ns (ss) and with no crossing
(ff). The window bench had started the tank in its steady state with the coil 0.03% slow, and there the
same rails gave fills of 3.5 to 7.1 nC; started from rest, the fault showed at every corner, and 0.01%
relative tolerance moved no fill's charge by more than 1 pC at ff (plain ngspice on the decks that
`signoff sim` wrote, extracted comparator and drivers).
rail_3v6's fill is now armed only in the cycle after a look: a cycle with rail_3v6 selected, nothing
armed and no short, in which the coil was above rail_3v6 20 clock periods after the synchronised fall
of phase, about 1.9 us after the coil leaves 0 V. Nothing is taken from the tank in between, so the
fill crosses no later, and the short is held off before it. A first cut looked at 17 periods and, as
the fall of phase comes about 0.25 us before the coil leaves 0 V, asked for a crossing by 1.5 us: at ff
no look passed from 200 to 300 us and rail_3v6 got no fill. At 20 periods the bench's smallest
rail_3v6 fill in state 3 is 2.92 nC (ss), 4.61 nC (tt) and 4.61 nC (ff), and every window's turn-on is
within 22.6 ns (CI run of c863b53, extracted comparator and drivers).
At 0.01% relative tolerance or a 2.5 ns step (plain ngspice on the ss state 3 deck of the CI run of
4e5be4f) the fills kept their charge within 1 pC, except one that closed 250 ns before the run's end: its crossing fell within 0.5 ns of a clock edge, so its window
came one clock period shorter at 0.01% (2.19 nC) and was still closed at the end at 0.1%. The bench
counts no fill that closes within 1 us of the run's end, as the end may cut its window.
In the CI run of 4e5be4f, mismatch sample 7 (ff, state 3) stayed in the start-up mode, and one of its
timed windows on rail_0v6 was timed as a fill closed 185 ns after its crossing: the sequencer
had found the coil already above the rail, so dir stayed put at the close, and only a turn of dir before
the close marked a timed window. A turn of dir inside the window would not serve, as the start-up mode's
fired windows turn dir over too. The bench now writes arm, and a close within 150 ns of arm's rise marks
a timed window; the bleeds' closes came 880 ns or more after their arm (state 2 decks of that run, rerun
with arm written). In sample 6 rail_3v6's tap read the rail in its band down to 3.572 V, so it had no fill in the run and gives no charge (pending list).
