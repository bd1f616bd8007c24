# Block benches at the crossings

Each block bench was run once at four crossings of the specification's ranges that the locked tt, ss
and ff corners do not reach, with `make crossings` (scripts/crossings.sh, corners in
scripts/crossings.toml) on commit b7dc7d0, on the schematic unless the status says extracted, without
mismatch samples. This file is written by scripts/crossings_report.py from those runs.

| Crossing | Process | Temperature | vdd | Coil peak | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold | ss | 0 C | 1.89 V | 5.0 V | high |
| fast_hot_low | ff | 70 C | 1.71 V | 4.0 V | low |
| ff_passives_high | ff | 70 C | 1.89 V | 5.0 V | high |
| ss_passives_low | ss | 0 C | 1.71 V | 4.0 V | low |

0 rows missed or did not run, and 4 stretch rows (which gate nothing) missed.

| Bench | Crossing | Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|---|---|
| threshold | slow_cold | threshold | at most 3 | 0.087891 | % | met on the schematic |
| threshold | fast_hot_low | threshold | at most 3 | 0.087891 | % | met on the schematic |
| threshold | ff_passives_high | threshold | at most 3 | 0.12695 | % | met on the schematic |
| threshold | ss_passives_low | threshold | at most 3 | 0.12695 | % | met on the schematic |
| decision | slow_cold | decision_wrong | at most 0 | 0 |  | met on the schematic |
| decision | slow_cold | decision_invalid | at most 0 | 0 |  | met on the schematic |
| decision | fast_hot_low | decision_wrong | at most 0 | 0 |  | met on the schematic |
| decision | fast_hot_low | decision_invalid | at most 0 | 0 |  | met on the schematic |
| decision | ff_passives_high | decision_wrong | at most 0 | 0 |  | met on the schematic |
| decision | ff_passives_high | decision_invalid | at most 0 | 0 |  | met on the schematic |
| decision | ss_passives_low | decision_wrong | at most 0 | 0 |  | met on the schematic |
| decision | ss_passives_low | decision_invalid | at most 0 | 0 |  | met on the schematic |
| ref_mux_settle | slow_cold | reference_settle | at most 1000 | 546.19 | ns | met on the schematic |
| ref_mux_settle | fast_hot_low | reference_settle | at most 1000 | 350.52 | ns | met on the schematic |
| ref_mux_settle | ff_passives_high | reference_settle | at most 1000 | 586.29 | ns | met on the schematic |
| ref_mux_settle | ss_passives_low | reference_settle | at most 1000 | 323.36 | ns | met on the schematic |
| comparator_loop | slow_cold | comparator_loop | at least 45 | 63.755 | deg | met on the schematic |
| comparator_loop | fast_hot_low | comparator_loop | at least 45 | 59.253 | deg | met on the schematic |
| comparator_loop | ff_passives_high | comparator_loop | at least 45 | 63.984 | deg | met on the schematic |
| comparator_loop | ss_passives_low | comparator_loop | at least 45 | 58.823 | deg | met on the schematic |
| comparator_startup | slow_cold | comparator_startup | at most 20 | 0 | us | met on the schematic |
| comparator_startup | fast_hot_low | comparator_startup | at most 20 | 0 | us | met on the schematic |
| comparator_startup | ff_passives_high | comparator_startup | at most 20 | 0 | us | met on the schematic |
| comparator_startup | ss_passives_low | comparator_startup | at most 20 | 0 | us | met on the schematic |
| turn_on | slow_cold | turn_on | at most 40 | 28.825 | ns | met on the schematic |
| turn_on | slow_cold | turn_on_stretch | at most 15 | 28.825 | ns | missed on the schematic (stretch) |
| turn_on | fast_hot_low | turn_on | at most 40 | 23.35 | ns | met on the schematic |
| turn_on | fast_hot_low | turn_on_stretch | at most 15 | 23.35 | ns | missed on the schematic (stretch) |
| turn_on | ff_passives_high | turn_on | at most 40 | 30.401 | ns | met on the schematic |
| turn_on | ff_passives_high | turn_on_stretch | at most 15 | 30.401 | ns | missed on the schematic (stretch) |
| turn_on | ss_passives_low | turn_on | at most 40 | 29.76 | ns | met on the schematic |
| turn_on | ss_passives_low | turn_on_stretch | at most 15 | 29.76 | ns | missed on the schematic (stretch) |
| off_switch | slow_cold | off_switch_current | at most 1000 | 70.143 | nA | met on the schematic |
| off_switch | slow_cold | off_switch_vmax_lag | at most 100 | 23.087 | mV | met on the schematic |
| off_switch | fast_hot_low | off_switch_current | at most 1000 | 603.18 | nA | met on the schematic |
| off_switch | fast_hot_low | off_switch_vmax_lag | at most 100 | 37.782 | mV | met on the schematic |
| off_switch | ff_passives_high | off_switch_current | at most 1000 | 603.23 | nA | met on the schematic |
| off_switch | ff_passives_high | off_switch_vmax_lag | at most 100 | 28.332 | mV | met on the schematic |
| off_switch | ss_passives_low | off_switch_current | at most 1000 | 70.925 | nA | met on the schematic |
| off_switch | ss_passives_low | off_switch_vmax_lag | at most 100 | 29.492 | mV | met on the schematic |
| electrode_ron | slow_cold | electrode_ron | at most 150 | 72.828 | Ohm | met on the schematic |
| electrode_ron | fast_hot_low | electrode_ron | at most 150 | 66.879 | Ohm | met on the schematic |
| electrode_ron | ff_passives_high | electrode_ron | at most 150 | 66.878 | Ohm | met on the schematic |
| electrode_ron | ss_passives_low | electrode_ron | at most 150 | 72.834 | Ohm | met on the schematic |
| dead_time | slow_cold | dead_time | at least 50 | 197.14 | ns | met on the schematic |
| dead_time | fast_hot_low | dead_time | at least 50 | 197.14 | ns | met on the schematic |
| dead_time | ff_passives_high | dead_time | at least 50 | 197.21 | ns | met on the schematic |
| dead_time | ss_passives_low | dead_time | at least 50 | 196.96 | ns | met on the schematic |
