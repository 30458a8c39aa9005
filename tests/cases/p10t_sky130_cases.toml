# P10T on SKY130 with the test decks beside the benches
include = "signoff/p10t_sky130.toml"
name = "p10t_sky130_cases"

[[bench]]
name = "write_wrong_start"
deck = "tests/cases/write_wrong_start.sp"

# Written by tests/test_benches.py from tests/cases/standby_without_bl.patch
[[bench]]
name = "standby_without_bl"
deck = "build/cases/standby_without_bl.sp"
