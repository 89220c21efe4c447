input = "a"
output = "y"
slew_ps = 150
load_ff = 20

[levels]
one = 1
zero = 0
