input = "a"
output = "y"
slew_ps = 20
load_ff = 1.5

[levels]
one = 1
zero = 0
