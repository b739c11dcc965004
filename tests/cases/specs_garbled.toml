# a limit with two decimal points
[[spec]]
name   = "gm_trimmed"
figure = "vct.gm_err_pct"
min    = -3
max    = 3.0.1
