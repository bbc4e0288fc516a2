# ---------------------------------------------------------------------------
# demo.limits.toml    locked rows for the datasheet generator tests
# ---------------------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 3.135
temp    = 85

[[corner]]
name    = "fast"
process = "ff"
vdd     = 3.465
temp    = -40

[[spec]]
name   = "gain"
figure = "sweep.gain_db"
min    = -3
unit   = "dB"
about  = "mean gain, worse beam"

[[spec]]
name   = "phase"
figure = "sweep.phase_deg"
max    = 7
unit   = "deg"
about  = "rms phase error |a - b|, worse beam"

[[spec]]
name    = "quad"
figure  = "quad.error_deg"
max     = 4
unit    = "deg"
about   = "quadrature error under mismatch"
samples = 3

[[spec]]
name    = "power"
figure  = "power.total_mw"
max     = 130
unit    = "mW"
about   = "supply power"
corners = ["tt"]
reason  = "the limit is set at typical only"

[[spec]]
name    = "p1db"
figure  = "p1db.ip1db_dbm"
min     = -15
unit    = "dBm"
about   = "input compression point"
corners = ["tt"]
reason  = "the limit is set at typical only"
stretch = true
