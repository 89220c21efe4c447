input = "a"
output = "y"
slew_ps = 80
load_ff = 4

[levels]
one = 1
zero = 0
