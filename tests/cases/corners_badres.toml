# a resistor corner the kit does not have
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
res     = "nominal"
