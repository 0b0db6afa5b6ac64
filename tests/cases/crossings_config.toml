kind = "models"
kit = "sky130"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name = "gain"
figure = "bench.gain"
min = 2
unit = "V"

[[spec]]
name = "noise"
figure = "bench.noise"
max = 0.5
unit = "fC"
