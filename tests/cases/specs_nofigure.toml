# a row without its figure
[[spec]]
name   = "gm_trimmed"
figure = "vct.gm_err_pct"
min    = -3
max    = 3

[[spec]]
name   = "window_high"
min    = 28
