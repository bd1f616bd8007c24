# KIERS stimulator channel

KIERS is a stepped-voltage neural stimulator channel with energy recovery for a retinal implant, on
SKY130. A synchronous rectifier fills six rail capacitors (0.6 V to 3.6 V in 0.6 V steps) straight from a
125 kHz secondary coil, and the electrode is stepped through those rails, so that a biphasic pulse draws
well under the energy that a linear current source needs for the same charge. The technique follows
"A Power-Efficient Voltage-Based Neural Tissue Stimulator with Energy Recovery" (Kelly and Wyatt, ISSCC),
whose rectifier uses Bazes' self-biased amplifier with a predictive front end.

```
 coil ──┬────────────┬─────────────── rail_switch x6 ── rail_0v6 .. rail_3v6 (1 uF each, off chip)
        │            │                     ▲ gate_n, gate_p          │
 coil_rtn ── clamp   ├─ comparator ─ out/outb ─ switch_driver x6 ◄── arm, dir, ref_sel (level_up)
   (pair, return     │      ▲ ref                     ▲ vmax ◄── gate_supply
    and short)       │   ref_mux ◄── rails
 rails ── ladder ── hold caps ── tap_mux ── preamp ── strongarm ◄── latch_clk
                                              ▲ vref, sense_enable   │ below, valid
 phase (coil_rtn), fire (out) ── level_down ──► sequencer (d_cosim, 10 MHz) ◄── clk, rst_n, start, polarity, step_ticks
                                                   │ el_sel[6:0]
 rails, vss ── electrode_switch x7 ◄── level_up ◄──┘
                 └── electrode ── 2.3 kOhm ── 0.49 uF ── rail_1v8 (return)
```

## How the rails are held

The sequencer reads one ladder tap every 4 us, two a coil cycle, on a fixed grid: during a pulse step
the rail that gives the electrode current is read on its service tap and the one that takes it on its
bleed tap, and rail_3v6 and the other taps in turn fill the rest. A preamplifier with a gain of about 12
keeps the latch's kick off the taps' hold capacitors, and the latch reports a valid bit with each
answer. Each tap keeps its last two valid answers, and a rail is serviced only on two agreeing answers,
the newer taken after the rail's last window. At the rise of phase the sequencer picks the next rail in
turn that is out of its band, selects it as the comparator's reference and arms a fill for the rising
crossing or a bleed for the falling one; a bleed is armed only near the coil's peak, a quarter cycle
after the fall of phase, so that its driver does not wait armed through the rising slope. rail_3v6 is
filled only in the cycle after a look: a cycle with rail_3v6 selected, nothing armed and no short, in
which the coil was above rail_3v6 20 clock periods after the fall of phase, about 1.9 us after the coil
leaves 0 V (a look passed a crossing 1.89 us after it in turn_on_channel, state 3, ss, extracted
comparator and drivers, CI run of dbf35aa). A low rail_3v6 with no such look is given one in its turn, and a passed look gives it the next
cycle, with no short before it, so that its fill never fires at a peak that barely passes the rail,
where the tank current turns before the window ends. Surplus link power at high coil peaks is removed by shorting the
tank at its zero crossing in a number of cycles in sixteen, a level stepped by rail_3v6's readings, and
rail_3v6 is bled back into its band when the diodes lift it. No rail is serviced before rail_3v6's
first reading. A start-up mode lasts from reset until rail_3v6 first reads at its service tap: in it, every
other rail that reads low gets a timed window at each of its turns, a fixed time after the fall of phase
and 2 to 6 clock periods by its target, whether or not the coil has reached the rail, so that on a rail
near its target the window takes charge from it. With rail_3v6 loaded at a 4.0 V peak the mode can fail
to end.

## Results

Every figure below is from `signoff run signoff/kiers.toml` in the CI run of commit dbf35aa on
2026-12-23 (`.ci/run` on a fresh clone with `shared/` beside it, on this 8-core machine), read from
`build/signoff/kiers/spec/values.csv` and the decks' logs. The comparator and both switch drivers are
simulated from their extracted netlists (capacitance only, `make extracted`) in every deck that holds
them, and every other block from its schematic; the rows that hold neither (threshold, decision,
electrode_ron, dead_time) are schematic only. Every locked transistor row is met at every corner it
names; the rows of the model, the logic bench and the flow stand in `signoff/pending`, with the
project's row window_charge_drained_mismatch, whose sample 6 had no rail_3v6 fill to measure.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| pulse_energy_tt, energy of one whole biphasic pulse against a linear source | ≤ 55% | 45.1% | | |
| pulse_charge_tt, smaller phase charge of that pulse | ≥ 0.6 uC | 0.673 uC | | |
| turn_on, comparator firing delay at the crossing (4.0 / 5.0 V peak), extracted | ≤ 40 ns | 17.8 / 20.6 | 20.9 / 19.4 | 19.0 / 17.9 |
| turn_on_mismatch, worst of 10 samples at 4.0 V, extracted | ≤ 40 ns | 20.7 | | |
| turn_on_stretch (stretch row, gates nothing) | ≤ 15 ns | missed: 20.6 | 20.9 | 19.0 |
| turn_on_channel, every window of the whole channel at 4.0 V, rail_3v6 loaded (state 1 / state 3) | ≤ 40 ns | 13.7 / 20.5 | 3.5 / 22.5 | 19.4 / 19.6 |
| turn_on_channel_bleed, the same over rail_3v6's bleeds at 5.0 V (state 2) | ≤ 40 ns | 11.5 | 6.6 | 15.3 |
| turn_on_channel_mismatch, worst of 10 samples in state 3 | ≤ 40 ns | | | 28.5 |
| window_charge, rail_3v6's shortest window at 4.0 V | ≥ 1 nC | 3.97 | 3.81 | 4.07 |
| window_charge_drained, rail_3v6's smallest fill in the whole channel at 4.0 V (state 1 / state 3) | ≥ 1 nC | 4.64 / 4.61 | 4.65 / 2.92 | 4.60 / 4.61 |
| window_charge_drained_mismatch, 10 samples in state 3 | ≥ 1 nC | | | pending: 2.69 to 6.29 in nine samples, none in sample 6 |
| threshold, ladder tap decision error | ≤ 3% | 0.03 | 0.13 | 0.17 |
| threshold_mismatch, worst of 30 samples a corner | ≤ 3% | | 1.73 (worst) | |
| electrode_ron | ≤ 150 Ohm | 70.7 | 72.8 | 66.9 |
| dead_time | ≥ 50 ns | 197 | 197 | 197 |
| quiescent, at a 4.0 V peak, with the sequencer's OpenSTA estimate (14.6 uW) | ≤ 140 uW | 114.4 | | |
| regulate, worst rail error through two electrode steps | ≤ 150 mV | 73.1 | 71.8 | 74.7 |
| startup, slowest rail 2 ms after release (the time to every rail in its band is not given: at ss and 4.0 V the rails were not in their bands 5 ms after release, `doc/startup_long.md`) | ≥ 25% | 35.3 | 31.3 | 39.5 |
| comparator_startup | ≤ 20 us | 0 | 0 | 0 |
| comparator_loop, phase margin of both stages' bias loops, extracted | ≥ 45 deg | 60.4 | 61.6 | 61.1 |
| window_longest, longest window on rail_0v6 to rail_3v0 as a share of the band | ≤ 80% | 59.6 | 59.7 | 62.8 |
| off_switch_current at 5.0 V | ≤ 1000 nA | 237 | 71 | 604 |
| off_switch_vmax_lag at 5.0 V | ≤ 100 mV | 27.4 | 26.5 | 33.9 |
| stopped_clock_open | ≤ 1.2 us | 0.829 | 0.941 | 0.719 |
| stopped_clock_rail | ≤ 0.7 V | 0.665 | 0.670 | 0.653 |
| reference_settle | ≤ 1000 ns | 524 | 626 | 426 |
| decision_wrong, decision_invalid | 0 | 0, 0 | 0, 0 | 0, 0 |
| sequencer_cases (Icarus), logic_reset (Icarus) | 0 | 0, 0 | | |
| pulse_energy, phase_charge, model_agreement (model), logic_bench, flow_setup, flow_hold, flow_violations | | pending: the model, the logic bench and the flow are not built yet | | |

Every whole-channel deck printed no invalid decision. turn_on_channel (`benches/turn_on_channel.sp`) runs the
whole channel for 160 us (300 us in state 3) from three rail states, at 0.1% relative tolerance with
ngspice's own absolute tolerances and a 5 ns largest step; in states 1 and 2 the tank starts in its steady
state with the coil 0.03% slow against the clock, and in state 3 from rest at 125 kHz.
`scripts/window_timing.py` times every window after 20 us from the coil's crossing of its rail to the
switch closing, and integrates the current into rail_3v6 (its capacitor's and the bench's load) over each
of rail_3v6's fills from its close to 20 ns after it opens, leaving out those that close within 1 us of
the run's end (window_charge_drained). A close with no
crossing within half a coil cycle counts as 4,000 ns. Timed windows, which the sequencer closes a fixed
time after the fall of phase whatever the comparator says (the start-up mode's, and those of a rail whose
last arm never fired), are not fired by the comparator, so they are counted apart (timed_windows) and left
out of the turn-on figures; the script tells them by dir turning over in the microsecond before the close
or by a close within 150 ns of arm's rise. In mismatch sample 7 the channel never left its start-up mode
and made 16 of them (pending item startup_timed_windows).

### Drawn cells

The comparator and the two switch drivers (rail_0v6's has a shorter one-shot resistor) are drawn by the
Magic scripts in `layout/` with the kit's device generators. The comparator has two self-biased Bazes
stages. The first compares the divided coil with the divided reference and is loaded onto its own bias
node through 190 kOhm, and the second compares the first stage's output with that bias node, so that the
comparator switches at the first stage's own balance. The first stage's input pairs are split into units
in a dummy, A, B, B, A, dummy row, the second stage's pairs sit side by side beside it, the dividers are
interleaved arrays of 66 um and 120 um units with a shorted dummy at each end, the load is a row of six
66 um units, and every device and each block has a guard ring. Figures from `signoff run` of
`signoff/comparator.toml` and `signoff/switch_driver.toml` in the CI run of commit fd8afc7, on the
extracted netlists (capacitance only). Both configurations end SIGNOFF PASS, with DRC clean in KLayout's
deck and Magic's full rules, LVS matched, and their planted faults caught (a gate stub dropped on the
comparator's bias track fails LVS, and the phase lead moved to the reference divider fails turn_on, which
read 61 to 89 ns at the six corner and coil cases).

| Cell | Area | Wiring | Row | tt | ss | ff |
|---|---|---|---|---|---|---|
| comparator | 23,978 um² | 462 fF | comparator_loop, ≥ 45 deg | 60.4 | 61.6 | 61.1 |
| switch_driver, switch_driver_0v6 | 15,060 and 14,434 um² | 493 and 492 fF | turn_on with the schematic comparator, ≤ 40 ns (4.0 / 5.0 V) | 14.5 / 12.6 | 25.7 / 21.2 | 7.8 / 8.3 |

The channel's configuration simulates both drawn cells in every deck that holds them. The drivers'
netlists are signoff's extraction with each transistor's fingers merged into one instance with m
(`scripts/merge_fingers.py`), as Magic's `ext2spice merge` does, with each copy given the mean of the
fingers' junction areas so that every net keeps its junction and wiring capacitance: the 46 separate
fingers of a driver had made an iteration of the whole-channel decks about twice as slow (3,515 s of
analysis for regulate at tt against 1,874 s, `signoff sim` on commit 03a44e0), and merged they cost what
the schematic costs (table below). The comparator's netlist is signoff's extraction with its unit devices
kept apart for their mismatch and its single transistors given their schematic names
(`scripts/name_devices.py`), so that comparator_startup can read the tail's current. signoff matches both
against the schematics. The extracted wiring moves the comparator's turn-on by 10 to 22 ns over the
coil's slope and the corners (`benches/comparator_slopes.sp` run by hand on commit 6f74fc1: -38 to 6 ns
on the schematic, -17 to 17 ns extracted), more than the 5 ns aimed at, so the phase lead is set on the
extracted netlist (`doc/failures.md`).

### CPU time of the whole-channel decks

388 transistors in the whole channel (the drawn comparator holds 26 against its schematic's 18, as its
first stage's input pairs are split into units with dummies). The decks run at 0.1% relative tolerance
with no device bypass, at 0.1 mV absolute and a 50 ns largest step except turn_on_channel, which keeps
ngspice's own absolute tolerances and a 5 ns step. Figures from each deck's rusage lines at tt in the CI
run of commit dbf35aa, with up to 8 decks sharing the 8 cores at first. The pulse deck started about
30 s into the run and ran alone for its last 16 minutes.

| Deck | Simulated | Time points a coil cycle | Iterations a point | ms an iteration | CPU time |
|---|---|---|---|---|---|
| pulse | 10.22 ms | 437 | 4.85 | 0.95 | 2,567 s (43 min) |
| regulate | 3 ms | 443 | 4.87 | 0.95 | 770 s |
| startup | 2 ms | 555 | 4.07 | 0.99 | 563 s |
| quiescent | 1 ms | 461 | 4.46 | 1.00 | 257 s |
| turn_on_channel, state 3 | 0.3 ms | 2,109 | 2.83 | 1.09 | 243 s |
| turn_on_channel, state 1 | 0.16 ms | 2,115 | 2.84 | 1.02 | 123 s |
| window_charge | 0.7 ms | 466 | 4.42 | 0.87 | 157 s |
| window_limit | 0.4 ms | 502 | 4.48 | 0.99 | 112 s |
| stopped_clock | 0.12 ms | 348 | 4.51 | 1.01 | 24 s |

The CI run took 2,588 s of wall time (43 min 8 s, as `.ci/run` prints it) and about 13,200 s of CPU
(3 h 40 min, user and system of the run's process tree, read from /proc every 2 s),
within the 100 minutes aimed at for CI but over the specification's 30 minutes and the plan's 25 CPU
minutes for the pulse deck. The decks take as many time points a coil cycle as in the CI run of 5e96be7
(426 for the pulse, 433 for regulate), but each iteration cost 0.87 to 1.09 ms against 2.1 to 3.3 ms
there, so the machine or its load, not the circuit, made most of the difference; compare decks by time
points and iterations. The cost of a time point is the limit: the decks take 350 to 560 points a coil
cycle, most of them within a few hundred ns of the sequencer's edges and the latch's decisions, at 4 to
4.9 iterations a point, and the pulse runs 1,278 coil cycles. A 150 us slice of the pulse deck at tt
(schematic, commit ff51b36, two other decks beside it) spent 74% of its time evaluating devices and
rejected 19% of its time points (8,323 points, 444 a coil cycle, 4.5 iterations a point). signoff starts
the benches in the order of the rows, and the whole-channel rows come first, so the pulse deck starts
when the run starts and sets the wall time.

## Using it

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE and d_cosim, Icarus Verilog with
libvvp, Yosys with read_slang, OpenSTA, Magic and KLayout's Python module for the layout pictures) and
the SKY130 PDK under `$PDK_ROOT`. The project also needs
`signoff`, the sign-off command installed on the machine; it runs the benches at the corners and
judges every row of `signoff/kiers.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make pulse` | Builds the sequencer and runs the main job: one whole biphasic pulse at the typical corner on transistors, printing `energy_ratio_pct` and `phase_charge_uc` |
| `make test` | Builds everything from source, runs the project's own tests, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the run needs and calls `make test`. The runs that CI cannot carry are make
targets, each of which writes its record in `doc/`, failures too. Each record names the commit it ran
on, and the records of `make crossings`, `make well_charge`, `make startup_offsets` and `make
startup_long` were made with the single-stage comparator, before rail_3v6's fill waited for a look, and
have not been run again since:

| Command | Record | What it runs |
|---|---|---|
| `make layout` | `build/layout/` | Draws the comparator and both switch drivers from their Magic scripts in `layout/` |
| `make extracted` | `build/merged/`, `build/named/` | The netlists that the channel's decks simulate for the drawn cells: signoff's extraction with the drivers' fingers merged into one instance with m (`scripts/merge_fingers.py`) and the comparator's single transistors named as in the schematic (`scripts/name_devices.py`); part of `make test` |
| `make layout-png` | `doc/*_layout.png` | Pictures of the drawn cells, from KLayout's Python (`PYTHON_EXE`) |
| `make crossings` | `doc/crossings.md` | Each block bench once at four crossings of the ranges (slow and cold, fast and hot at 1.71 V, passives against transistors), about 30 CPU minutes |
| `make well_charge` | `doc/well_charge.md` | The idle channel for 2 ms at ff with 4.5 and 5.0 V peaks, on a copy whose rail-switch wells return through a 0 V source |
| `make startup_offsets` | `doc/startup_offsets.md` | Start-up at tt, ss and ff on two copies whose comparator is unbalanced one way and the other |
| `make startup_long` | `doc/startup_long.md` | Start-up for 5 ms at ss with a 4.0 V peak, until rail_3v6's own switch closes |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE; `kiers_rails.sp`, `kiers_stim.sp` and `kiers.sp` are the levels above |
| `rtl/` | The sequencer in SystemVerilog: tap reading (`rail_reader.sv`), rail service and surplus short (`rail_service.sv`), electrode stepping (`electrode_stepper.sv`), and `sequencer.sv`, the top that d_cosim runs |
| `benches/` | Plain ngspice decks, one a bench; `channel.inc` is the coil, rails, electrode and commands shared by the whole-channel decks |
| `layout/` | Magic Tcl scripts that draw the comparator and the switch drivers |
| `signoff/` | The configurations (the channel and the two drawn cells), the locked limits and the pending list |
| `scripts/` | Power estimate of the sequencer, the quiescent sum, the turn-on of every window in the whole channel and rail_3v6's fill charge (`window_timing.py`), the wrapper that runs a sequencer testbench for signoff, the drawn cells' netlists for the channel, the test runner, the runs outside CI and their records, and the layout pictures |
| `tests/` | Unit tests of the scripts, the sequencer's Icarus testbenches, the decks and patches of the runs outside CI (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | Design review table, design failures, the records of the runs outside CI and the layout pictures |
