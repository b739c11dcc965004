# a corner line that is neither text nor number
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8V
temp    = 27
