include = "tests/cases/wiring_nothere.toml"

[[corner]]
name = "tt_wide"
process = "tt"
vdd = 1.8
temp = 27
