include = "tests/cases/results_limits.toml"

[[spec]]
name = "own_row"
figure = "bench.own"
min = 100
unit = "mV"
at = {vdd = 1.08}
about = "a row of the configuration itself, at a supply crossing"
