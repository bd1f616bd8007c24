# Start-up with the comparator unbalanced

The start-up bench (benches/startup.sp) is run at tt, ss and ff on two copies of the tree whose
comparator has one NMOS input 12% wider than its pair (tests/cases/comparator_wide_coil.patch and
comparator_wide_ref.patch), which moves its input offset by about 3 sigma one way and the other;
comparator_offset gives that offset at tt, referred to the coil at the 1.8 V rail (tests/cases/comparator_offset.sp,
-1.8 mV without a patch). The start-up row needs every rail at 25% of its target or more 2 ms after release.
Written by `make startup_offsets` on commit b7dc7d0. Drawn cells simulated from their extracted netlists: none; every other block from its schematic.

| Run | Figure | Value |
|---|---|---|
| wide_coil, offset at tt | offset_mv | -24.161 |
| wide_coil, tt | slowest_rail_pct | 33.458 |
| wide_coil, tt | pct_0v6 | 100.883 |
| wide_coil, tt | pct_1v2 | 64.0008 |
| wide_coil, tt | pct_1v8 | 51.2463 |
| wide_coil, tt | pct_2v4 | 41.0799 |
| wide_coil, tt | pct_3v0 | 33.458 |
| wide_coil, tt | pct_3v6 | 83.4541 |
| wide_coil, tt | invalid_decisions | 0 |
| wide_coil, ss | slowest_rail_pct | 29.8185 |
| wide_coil, ss | pct_0v6 | 95.9909 |
| wide_coil, ss | pct_1v2 | 58.0542 |
| wide_coil, ss | pct_1v8 | 45.0881 |
| wide_coil, ss | pct_2v4 | 36.213 |
| wide_coil, ss | pct_3v0 | 29.8185 |
| wide_coil, ss | pct_3v6 | 82.8709 |
| wide_coil, ss | invalid_decisions | 0 |
| wide_coil, ff | slowest_rail_pct | 37.7688 |
| wide_coil, ff | pct_0v6 | 101.422 |
| wide_coil, ff | pct_1v2 | 70.4512 |
| wide_coil, ff | pct_1v8 | 56.5163 |
| wide_coil, ff | pct_2v4 | 46.3398 |
| wide_coil, ff | pct_3v0 | 37.7688 |
| wide_coil, ff | pct_3v6 | 84.4104 |
| wide_coil, ff | invalid_decisions | 0 |
| wide_ref, offset at tt | offset_mv | 20.654 |
| wide_ref, tt | slowest_rail_pct | 33.2838 |
| wide_ref, tt | pct_0v6 | 101.952 |
| wide_ref, tt | pct_1v2 | 64.2706 |
| wide_ref, tt | pct_1v8 | 50.7525 |
| wide_ref, tt | pct_2v4 | 41.4044 |
| wide_ref, tt | pct_3v0 | 33.2838 |
| wide_ref, tt | pct_3v6 | 83.5912 |
| wide_ref, tt | invalid_decisions | 0 |
| wide_ref, ss | slowest_rail_pct | 29.6221 |
| wide_ref, ss | pct_0v6 | 95.136 |
| wide_ref, ss | pct_1v2 | 57.6557 |
| wide_ref, ss | pct_1v8 | 44.8667 |
| wide_ref, ss | pct_2v4 | 36.6789 |
| wide_ref, ss | pct_3v0 | 29.6221 |
| wide_ref, ss | pct_3v6 | 82.8737 |
| wide_ref, ss | invalid_decisions | 0 |
| wide_ref, ff | slowest_rail_pct | 37.3832 |
| wide_ref, ff | pct_0v6 | 100.473 |
| wide_ref, ff | pct_1v2 | 71.6552 |
| wide_ref, ff | pct_1v8 | 56.6838 |
| wide_ref, ff | pct_2v4 | 46.559 |
| wide_ref, ff | pct_3v0 | 37.3832 |
| wide_ref, ff | pct_3v6 | 84.4155 |
| wide_ref, ff | invalid_decisions | 0 |
