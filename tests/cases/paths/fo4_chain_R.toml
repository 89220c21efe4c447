input = "a"
output = "y"
slew_ps = 10
load_ff = 0

[levels]
