include = "signoff/tiny.limits.toml"

[library]
cells = ["injected_ring", "div"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "injected_ring"
layout = "build/gds/injected_ring.gds"

[[bench]]
name = "ring"
cell = ["injected_ring", "div"]
command = "python3 benches/ring.py"

[[bench]]
name = "model"
cell = ["injected_ring", "div"]
command = "python3 benches/model.py"

[[bench]]
name = "spe"
cell = ["div"]
command = "python3 benches/spe.py"

[[bench]]
name = "loop"
cell = ["injected_ring", "div"]
command = "python3 benches/loop.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL"

[[spec]]
name = "band_step"
figure = "ring.code0_step_pct"
max = 16
unit = "%"
about = "widest band step"
