input = "a"
output = "y"
slew_ps = 20
load_ff = 4

[levels]
one = 1
