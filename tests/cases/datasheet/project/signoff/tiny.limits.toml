# Small limits for the datasheet tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "range_low"
figure = "ring.f_min_mhz"
max = 600
unit = "MHz"
about = "lowest output frequency"
at = {temp = [-40, 125]}

[[spec]]
name = "range_high"
figure = "ring.f_max_mhz"
min = 1000
unit = "MHz"
about = "highest output frequency"
at = {temp = [-40, 125]}

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 8
unit = "ps rms"

[[spec]]
name = "static_phase_error"
figure = "spe.after_trim_ps"
min = -40
max = 40
unit = "ps"
samples = 4

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "typical corner alone"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no process corner"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "one run"
