# Well diode charge under the surplus short

The rail switches' wells are returned to rail_3v6 through a 0 V source in a copy of the tree
(tests/cases/well_charge.patch), and the whole channel idles for 2 ms with every rail inside its band
(tests/cases/well_charge.sp) at the ff corner with a 4.5 V and a 5.0 V coil peak. The figures cover the
last 1 ms: the charge that flows into the wells a coil cycle (the current's positive part, which holds
the diodes' forward charge and any junction displacement current in that direction), the number of
surplus shorts and the shortest and longest of them, rail_3v6's range and the coil's peak. Written by `make well_charge` on commit
abcc343. Drawn cells simulated from their extracted netlists: switch_driver switch_driver_0v6; every other block from its schematic.

| Run | Figure | Value |
|---|---|---|
| ff, 4.5 V peak | well_charge_nc | 0.406716 |
| ff, 4.5 V peak | shorts | 23 |
| ff, 4.5 V peak | shortest_ns | 499.858 |
| ff, 4.5 V peak | longest_ns | 600.161 |
| ff, 4.5 V peak | rail_3v6_min | 3.64392 |
| ff, 4.5 V peak | rail_3v6_max | 3.66056 |
| ff, 4.5 V peak | coil_peak | 4.44816 |
| ff, 5.0 V peak | well_charge_nc | 0.339077 |
| ff, 5.0 V peak | shorts | 110 |
| ff, 5.0 V peak | shortest_ns | 499.833 |
| ff, 5.0 V peak | longest_ns | 600.218 |
| ff, 5.0 V peak | rail_3v6_min | 3.61823 |
| ff, 5.0 V peak | rail_3v6_max | 3.64217 |
| ff, 5.0 V peak | coil_peak | 4.26224 |
