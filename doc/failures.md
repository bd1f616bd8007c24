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
