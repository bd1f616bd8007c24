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
crossing or a bleed for the falling one. Surplus link power at high coil peaks is removed by shorting the
tank at its zero crossing in a number of cycles in sixteen, a level stepped by rail_3v6's readings, and
rail_3v6 is bled back into its band when the diodes lift it. No rail is serviced before rail_3v6's
first reading. While rail_3v6 reads below its service tap, every other rail that reads low is filled a
fixed time after the fall of phase whatever the comparator says, for 2 to 6 clock periods by its target,
and again at each of its turns until a reading finds it at its target.

## Results

RESULTS_HERE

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

`.ci/run` installs what the run needs and calls `make test`. The runs that CI cannot carry (the well
diodes' charge under the surplus short, start-up with the comparator unbalanced each way, and start-up
until rail_3v6 is filled through its own switch) are not built yet and stand in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE; `kiers_rails.sp`, `kiers_stim.sp` and `kiers.sp` are the levels above |
| `rtl/` | The sequencer in SystemVerilog: tap reading (`rail_reader.sv`), rail service and surplus short (`rail_service.sv`), electrode stepping (`electrode_stepper.sv`), and `sequencer.sv`, the top that d_cosim runs |
| `benches/` | Plain ngspice decks, one a bench; `channel.inc` is the coil, rails, electrode and commands shared by the whole-channel decks |
| `signoff/` | The configuration, the locked limits and the pending list |
| `scripts/` | Power estimate of the sequencer, the quiescent sum, the wrapper that runs a sequencer testbench for signoff, and the test runner |
| `tests/` | Unit tests of the scripts and the sequencer's Icarus testbenches |
| `doc/` | Design review table and design failures |
