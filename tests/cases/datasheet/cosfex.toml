# Datasheet test configuration

include = "tests/cases/datasheet/cosfex.limits.toml"

[library]
cells = ["driver", "termination"]
netlist = "analog/{cell}.sp"
schematic = "analog/{cell}.sp"

[[bench]]
name = "lane"
command = "python3 -m cosfex.bench lane"
cell = ["driver", "termination"]

[[bench]]
name = "model"
command = "python3 -m cosfex.bench model"
cell = ["driver", "termination"]

[[bench]]
name = "ref_dac"
deck = "benches/ref_dac.sp"
post = "python3 benches/ref_dac_post.py"
cell = ["driver"]

[[bench]]
name = "driver"
deck = "benches/driver.sp"
cell = ["driver", "termination"]

[[bench]]
name = "slicer_trim"
command = "python3 -m cosfex.slicer"
cell = ["driver"]

[[bench]]
name = "canceller"
command = "python3 -m cosfex.canceller"
cell = ["driver"]

[[bench]]
name = "logic"
command = "python3 -m cosfex.train bench"
no_corners = "a digital simulation"
