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
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "span"
figure = "model.dline_span_ps"
min = 600
unit = "ps"
corners = ["ff"]
reason = "shortest at ff"
about = "delay line span"

[[spec]]
name = "duty"
figure = "strobe.duty_pct"
min = 47
max = 53
unit = "%"
about = "sampler clock duty"

[[spec]]
name = "duty_mismatch"
figure = "strobe.duty_pct"
min = 47
max = 53
unit = "%"
samples = 3
about = "sampler clock duty under mismatch"

[[spec]]
name = "window"
figure = "model.window_ui"
min = 0.35
unit = "UI"
about = "trained window"

[[spec]]
name = "skew"
figure = "model.tx_skew_ps"
max = 30
unit = "ps"
about = "launch skew"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 3.6
unit = "pJ"
corners = ["tt"]
reason = "typical"
about = "energy per DQ bit"

[[spec]]
name = "energy_stretch"
figure = "lane.energy_pj_per_bit"
max = 2.5
unit = "pJ"
corners = ["tt"]
reason = "typical"
stretch = true

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no corners"
about = "logic bench failures"

[[spec]]
name = "routed"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "own corners"

[[spec]]
name = "model_jitter"
figure = "model.rj_ps_rms"
min = 0.1
unit = "ps"
about = "jitter the window assumes"

[[spec]]
name = "model_noise"
figure = "model.noise_mv_rms"
min = 0.1
unit = "mV"
about = "noise the window assumes"
