# Long start-up at the weakest link

Start-up from rail_3v6 at 3.0 V with the other rails empty, run for 5 ms at the ss corner with a 4.0 V coil
peak (tests/cases/startup_long.sp), to show the time at which rail_3v6's own switch first closes
(own_fill_s, in seconds) and every rail at the end. Written by `make startup_long` on commit abcc343.
Drawn cells simulated from their extracted netlists: switch_driver switch_driver_0v6; every other block from its schematic.

rail_3v6's own switch first closed 44 us after release, but 5 ms after release rail_3v6 still stood at
3.015 V, and rail_1v8, rail_2v4 and rail_3v0 at 86%, 69% and 59% of their targets. At this corner and
peak the channel had not reached its targets within 5 ms (`doc/failures.md`).

| Run | Figure | Value |
|---|---|---|
| ss, 4.0 V peak | own_fill_s | 4.37813e-05 |
| ss, 4.0 V peak | v_0v6 | 0.616556 |
| ss, 4.0 V peak | v_1v2 | 1.2084 |
| ss, 4.0 V peak | v_1v8 | 1.5426 |
| ss, 4.0 V peak | v_2v4 | 1.66584 |
| ss, 4.0 V peak | v_3v0 | 1.77357 |
| ss, 4.0 V peak | v_3v6 | 3.01538 |
