input = "a"
output = "y"
slew_ps = 10
load_ff = 1

[levels]
one = 1
zero = 0
