# Three crossings in the form that signoff/crossings.tcl writes

include = "tests/cases/crossings_rows.toml"

[[corner]]
name    = "tt_m40c_1v71_rlow"
process = "tt"
vdd     = 1.71
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "tt_m40c_1v71_rhigh"
process = "tt"
vdd     = 1.71
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_85c_1v89_rhigh"
process = "ff"
vdd     = 1.89
temp    = 85
res     = "high"
cap     = "high"
