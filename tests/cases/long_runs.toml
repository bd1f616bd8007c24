# KIERS runs outside CI: the channel's configuration with the long and patched-copy benches
include = "signoff/kiers.toml"

[[bench]]
name = "well_charge"
deck = "tests/cases/well_charge.sp"
minutes = 90

[[bench]]
name = "startup_long"
deck = "tests/cases/startup_long.sp"
minutes = 240
may_fail = ["own_fill_s"]

[[bench]]
name = "comparator_offset"
deck = "tests/cases/comparator_offset.sp"
