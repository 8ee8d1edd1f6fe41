# ------------------------------------------------------------------
# crossed.toml: block benches at the crossed corners
# ------------------------------------------------------------------

# Run outside CI by `make crossed`, or one bench at one corner:
#   signoff sim tests/cases/crossed.toml backend --corner sf_cold_low --out DIR
# The rows are the project rows of tiller_tap.toml on the same benches.

kind = "models"
kit  = "sky130"

[models]
no_liberty = "an analog delay tap, judged by its transistor benches"

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

[[corner]]
name    = "fs_cold_low"
process = "fs"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "sf_cold_low"
process = "sf"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "fs_hot_high"
process = "fs"
vdd     = 1.98
temp    = 105

[[corner]]
name    = "sf_hot_high"
process = "sf"
vdd     = 1.98
temp    = 105

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.62
temp    = 105

[[corner]]
name    = "ss_cold_high"
process = "ss"
vdd     = 1.98
temp    = -40

[[corner]]
name    = "ss_cold_rclow"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_hot_rchigh"
process = "ff"
vdd     = 1.98
temp    = 105
res     = "high"
cap     = "high"
# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

[library]
cells     = ["bias", "vref", "input_buffer", "sampler", "stage1_rail", "bank", "bank_drive",
             "clocks", "recombiner", "driver"]
schematic = "spice/{cell}.spice"

# drawn stage-2 bank, extracted into every whole-circuit run
[[cell]]
name       = "bank"
layout     = "build/gds/bank.gds"
parasitics = "c"

# ------------------------------------------------------------------
# Block benches and rows
# ------------------------------------------------------------------

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name    = "frontend"
deck    = "benches/frontend.sp"
minutes = 30

[[bench]]
name    = "backend"
deck    = "benches/backend.sp"
minutes = 30

[[spec]]
name   = "gate_margin"
figure = "frontend.gate_margin_v"
min    = 0.15
unit   = "V"
about  = "Input-buffer coupled gate biases from either rail (review R1)"

[[spec]]
name   = "stage1_level"
figure = "frontend.stage1_offset_v"
min    = -0.15
max    = 0.15
unit   = "V"
about  = "Stage-1 output common mode less V_M (review R2)"

[[spec]]
name   = "track_tau"
figure = "frontend.track_tau_ps"
max    = 150
unit   = "ps"
about  = "Sampling network time constant (review R9)"

[[spec]]
name   = "write_residue"
figure = "frontend.write_residue_pct"
max    = 0.1
unit   = "%"
about  = "Stage-2 write residue at window close (review R2, R9)"

[[spec]]
name   = "slot_error"
figure = "backend.slot_error_pct"
max    = 1
unit   = "%"
about  = "Slot average of the summing nodes against the static value (review R6)"

[[spec]]
name   = "out_cm"
figure = "backend.out_cm_v"
min    = 0.8
max    = 1.0
unit   = "V"
about  = "Output common mode with the real clocks (review R8)"


[[spec]]
name   = "startup"
figure = "startup.settle_ns"
max    = 1000
unit   = "ns"
about  = "Settling of every bias node after the supply ramp"

[[spec]]
name   = "stability"
figure = "stability.phase_margin_deg"
min    = 45
unit   = "deg"
about  = "Worst phase margin of the feedback amplifiers"
