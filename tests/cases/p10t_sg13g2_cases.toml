# P10T on SG13G2 with the test decks beside the benches
include = "signoff/p10t_sg13g2.toml"
name = "p10t_sg13g2_cases"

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
