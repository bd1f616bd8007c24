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

RESULTS_TABLE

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
| `scripts/` | Power estimate of the sequencer, the quiescent sum, the reset test wrapper and the test runner |
| `tests/` | Unit tests of the scripts and the sequencer's Icarus testbenches |
| `doc/` | Design review table and design failures |
