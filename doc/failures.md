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
