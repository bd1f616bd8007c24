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
 coil_rtn ── clamp   ├─ comparator ─ out/outb ─ switch_driver x6 ◄── arm, dir, ref_sel, short (level_up)
                     │      ▲ ref             └─ window ──► clamp return switch
                     │   ref_mux ◄── rails
 rails ── ladder ── hold caps ── tap_mux ── strongarm ◄── vref 0.6 V
                                              │ below
 phase (coil_rtn), fire (out) ── level_down ──► sequencer (d_cosim, 10 MHz) ◄── clk, rst_n, start, polarity, step_ticks
                                                   │ el_sel[6:0]
 rails, vss ── electrode_switch x7 ◄── level_up ◄──┘
                 └── electrode ── 2.3 kOhm ── 0.49 uF ── rail_1v8 (return)
```

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by `signoff run
signoff/kiers.toml` in a run of `.ci/run` on a fresh clone (spec/table.md in its output), at the worst
of the corners that each row names; none comes from the real-number model, which is not built yet. The
rows and their limits are the specification's (`signoff/kiers.limits.toml`). Rows marked open are
listed in `signoff/pending` with their reasons.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| pulse_energy_tt (whole channel) | at most 55 % | 88.0 % (design before the gate supply and the second decision, signoff sim) | tt | open |
| pulse_charge_tt (whole channel) | at least 0.6 uC | 0.31 uC (same run) | tt | open |
| turn_on | at most 40 ns | 31.7 ns (13.8 ns at tt) | ss, 5.0 V | met |
| turn_on_mismatch (10 samples) | at most 40 ns | 21.3 ns | tt, 4.0 V | met |
| turn_on_stretch | at most 15 ns | 31.7 ns | ss, 5.0 V | missed (stretch, gates nothing) |
| window_charge | at least 1 nC | 1.18 nC (8.0 nC at ss) | tt, 4.0 V | met |
| threshold | at most 3 % | 1.51 % (0.58 % at tt) | ss | met |
| threshold_mismatch (30 samples a corner) | at most 3 % | 2.33 % | ss | met |
| electrode_ron | at most 150 Ohm | 72.8 Ohm (70.7 Ohm at tt) | ss | met |
| dead_time | at least 50 ns | 199.8 ns | ss | met |
| comparator_loop | at least 45 deg | 60.1 deg | ff | met |
| comparator_startup | at most 20 us | 0 us | every corner | met |
| quiescent | at most 140 uW | 453 uW (14.1 uW of it the sequencer) | tt, 4.0 V | open |
| regulate | at most 150 mV | 1,386 mV (205 mV at ss) | tt | open |
| startup | at least 25 % | -5.0 % (4.5 % at ss) | tt | open |
| logic_reset | 0 unknowns | 0 | Icarus | met |
| sequencer_cases (project row) | 0 failures | 0 | Icarus | met |
| pulse_energy, phase_charge, model_agreement, logic_bench, flow rows | | not built | | open |

The open whole-channel rows come from the faults listed in `doc/failures.md`: in the whole channel the
StrongARM leaves some decisions unresolved and keeps the previous answer, so rails in band are filled
or bled and the loop does not hold the rails. A negative start-up figure means that a rail was pulled
below ground.

### CPU time

Wall time of one run in a run of `.ci/run` on this 8-core machine, with the other runs beside it,
measured from each run's deck and log. The whole-channel decks were first timed on 20 us to 200 us
slices.

| Bench | Simulated | Time | Note |
|---|---|---|---|
| pulse | 10.2 ms | 53 min, with device bypass | plan: 25 min |
| regulate | 3 ms | 32 to 36 min | |
| startup | 2 ms | 21 to 23 min | |
| quiescent | 1 ms | 7.7 min | |
| window_charge | 200 us | 1.6 min | |
| turn_on | 57 us | 2.9 min | |
| threshold | 12 decisions a rail and a sequence check | 1.2 min | |

The pulse deck misses the plan's 25 minutes. The first whole-channel deck took 82 s for 20 us: about
750 transistors at about 6 ms an iteration and 1,300 time points a coil cycle. Slimmer switch drivers,
clamp, level shifters and electrode drivers (about 420 transistors), KLU, 1% relative tolerance and a
50 ns step limit brought it to about 0.3 s for each simulated microsecond. The step limit is set by the
co-simulator, which cannot step back in time. Device bypass halves the time again but let a switch
driver's latch set without its condition, so it is off in every whole-channel deck except the pulse,
which would otherwise take about 100 minutes.

signoff starts the pulse deck about 21 minutes into the run, after the earlier rows, so a whole run of
`.ci/run` takes about 75 minutes against the plan's 45. The run made for this revision took 57.6
minutes with its pulse deck stopped after 34 minutes (it then ran without bypass); the pulse deck with
bypass was run on its own on the same revision.

## Using it

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE and d_cosim, Icarus Verilog with
libvvp, Yosys with read_slang, OpenSTA) and the SKY130 PDK under `$PDK_ROOT`. The project also needs
`signoff`, the sign-off command installed on the machine; it runs the benches at the corners and
judges every row of `signoff/kiers.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make pulse` | Builds the sequencer and runs the main job: one whole biphasic pulse at the typical corner on transistors, printing `energy_ratio_pct` and `phase_charge_uc` |
| `make test` | Builds everything from source, runs the project's own tests, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the run needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE; `kiers_rails.sp`, `kiers_stim.sp` and `kiers.sp` are the levels above |
| `rtl/` | The sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | Plain ngspice decks, one a bench; `channel.inc` is the coil, rails, electrode and commands shared by the whole-channel decks |
| `signoff/` | The configuration, the locked limits and the pending list |
| `scripts/` | Power estimate of the sequencer, the quiescent sum, the wrapper that runs a sequencer testbench for signoff, and the test runner |
| `tests/` | Unit tests of the scripts and the sequencer's Icarus testbenches |
| `doc/` | Design review table and design failures |
