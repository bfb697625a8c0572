include = "signoff/gilbert_core.limits.toml"

[[cell]]
name = "gilbert_core"
layout = "build/layout/gilbert_core.gds"
schematic = "cells/gilbert_core.spice"
extracted = "build/layout/gilbert_core_pex.spice"

[[bench]]
name = "gilbert_phase"
deck = "benches/gilbert_phase.sp"

[[spec]]
name = "path_phase_spread"
figure = "gilbert_phase.phase_spread_deg"
max = 3
unit = "deg"
about = "spread of path phase"
