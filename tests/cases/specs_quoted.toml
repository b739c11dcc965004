# a limit written as a string
[[spec]]
name   = "gm_trimmed"
figure = "vct.gm_err_pct"
min    = "-3"
max    = 3
