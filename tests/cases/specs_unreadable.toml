# a line that is not key = value
[[spec]]
name   = "gm_trimmed"
figure = "vct.gm_err_pct"
min      -3
max    = 3
