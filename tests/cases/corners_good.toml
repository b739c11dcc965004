# hand-made limits file with two corners and one other table
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"   # slow and cold
process = "ss"
vdd     = 1.71
temp    = -40
res     = "high"
cap     = "high"

[[spec]]
name   = "gm_trimmed"
figure = "vct.gm_err_pct"
