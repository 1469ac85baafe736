# a byte with three corners and the benches that the budget reads
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.0
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.5
temp = -40

[[bench]]
name = "lane"
command = "python3 -m spodex.bench lane"
cell = ["tx_drv", "rx_sampler", "dline_d2s"]

[[bench]]
name = "model"
command = "python3 -m spodex.bench model"
cell = ["tx_drv", "rx_sampler", "dline_d2s"]

[[bench]]
name = "strobe"
command = "python3 -m spodex.bench strobe"
cell = ["dline_d2s", "rx_sampler"]

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 3.6
unit = "pJ"
