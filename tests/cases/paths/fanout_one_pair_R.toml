input = "a"
output = "y"
slew_ps = 80
load_ff = 0

[levels]
