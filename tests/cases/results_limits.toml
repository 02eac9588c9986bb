# Limits of the results-table test: three corners and rows whose values come in both orders
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "rising"
figure = "bench.rising"
max = 10
unit = "%"
about = "values written slow, tt, fast in rising order"

[[spec]]
name = "falling"
figure = "bench.falling"
min = 0.5
unit = "%"
about = "the same values written fast, tt, slow in falling order"

[[spec]]
name = "samples"
figure = "bench.samples"
min = 1
max = 20
unit = "mV"
samples = 2
stretch = true
about = "nominal tt, then two samples on either side of it"

[[spec]]
name = "drawn"
figure = "bench.drawn"
max = 1
about = "a figure of the extracted layout | with a pipe"

[[spec]]
name = "model_gap"
figure = "model.gap_pp"
max = 1.5
unit = "pp"
about = "a model row that has no value"
