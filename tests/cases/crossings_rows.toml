# Rows in the form of the limits file, for the crossings report tests

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "gm_trimmed"
figure = "vct.gm_err_pct"
min    = -3
max    = 3
unit   = "%"
about  = "Gm after trim against 20 uS"
cell   = "vct"

[[spec]]
name   = "window_high"
figure = "vct.gm_hi_us"
min    = 28
unit   = "uS"
about  = "highest Gm over the 16 trim codes"
cell   = "vct"

[[spec]]
name   = "linearity"
figure = "vct.lin_err_pct"
max    = 1
unit   = "%"
about  = "output current against its best-fit line over +-100 mV, of full scale"
cell   = "vct"

[[spec]]
name   = "startup"
figure = "vct.startup_pct"
min    = 95
max    = 105
unit   = "%"
about  = "bias current after supply ramps of 1 us and 1 ms and an enable pulse, of its operating-point value"
cell   = "vct"

[[spec]]
name   = "gm_common_mode"
figure = "vct.gm_cm_err_pct"
min    = -3
max    = 3
unit   = "%"
about  = "Gm at the trimmed code at 0.60 and 0.70 V input common mode, against 20 uS"
cell   = "vct"
