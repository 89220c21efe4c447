input = "a"
output = "y"
slew_ps = 40
load_ff = 10

[levels]
one = 1
zero = 0
