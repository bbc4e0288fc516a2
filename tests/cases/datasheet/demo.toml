# ---------------------------------------------------------------------------
# demo.toml    own rows for the datasheet generator tests
# ---------------------------------------------------------------------------
include = "demo.limits.toml"
name    = "demo"

[library]
cells     = ["front", "core"]
schematic = "spice/{cell}.sp"

[[cell]]
name       = "core"
layout     = "build/gds/{cell}.gds"
parasitics = "c"

[[spec]]
name   = "extra"
figure = "quad.error_28_deg"
max    = 1
unit   = "deg"
about  = "own row that the run left out"

[[spec]]
name   = "agreement"
figure = "model.delta_deg"
max    = 1.5
unit   = "deg"
about  = "model against transistors"
