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

# The typed decks that the templates replaced, which must give the same figures

[[bench]]
name = "typed_hold"
deck = "tests/cases/typed/hold.sp"
post = "python3 benches/snm.py hsnm"

[[bench]]
name = "typed_read"
deck = "tests/cases/typed/read.sp"
post = "python3 benches/snm.py rsnm"

[[bench]]
name = "typed_write"
deck = "tests/cases/typed/write.sp"

[[bench]]
name = "typed_standby"
deck = "tests/cases/typed/standby.sp"
