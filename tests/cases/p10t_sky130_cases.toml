# P10T on SKY130 with the test decks beside the benches
include = "signoff/p10t_sky130.toml"
name = "p10t_sky130_cases"

[[bench]]
name = "write_wrong_start"
deck = "tests/cases/write_wrong_start.sp"
