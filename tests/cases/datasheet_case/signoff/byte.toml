# a byte whose rows cover each view, a mismatch row, a stretch row and a row with no bench yet
include = "signoff/byte.limits.toml"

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

[[bench]]
name = "logic"
command = "python3 -m spodex.bench logic"
no_corners = "the logic has no corners"
