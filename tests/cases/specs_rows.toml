# hand-made rows for the judge, one of each kind
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "both"
figure = "vct.gm_err_pct"
min    = -3
max    = 3

[[spec]]
name   = "floor"
figure = "vct.gm_hi_us"
min    = 28

[[spec]]
name   = "ceiling"
figure = "vct.idd_ua"
max    = 15.5

[[spec]]
name    = "wish"
figure  = "vct.area_um2"
max     = 10000
stretch = true

[[spec]]
name    = "spread"
figure  = "vct.gm_err_pct"
min     = -3
max     = 3
samples = 40
corners = ["tt", "ss_cold"]

[[spec]]
name   = "absent"
figure = "vct.lin_err_pct"
max    = 1

[[spec]]
name   = "elsewhere"
figure = "ramp.gain_err_pct"
min    = -3
max    = 3
