include = "signoff/frovec.limits.toml"

[library]
cells = ["balun", "gilbert_core"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "gilbert_core"
layout = "build/layout/gilbert_core.gds"
extracted = "build/layout/gilbert_core_pex.spice"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "trim"
command = "python3 -m frovec.bench_trim"
cell = ["balun", "gilbert_core"]

[[bench]]
name = "iip3"
deck = "benches/iip3.sp"

[[bench]]
name = "balun"
deck = "benches/balun.sp"

[[bench]]
name = "flow"
command = "python3 tools/flow/run_flow.py"
no_corners = "the flow script times its own corners"

[[spec]]
name = "balun_input"
figure = "balun.zin_ohm"
min = 10
max = 20
unit = "ohm"
about = "balun input"
