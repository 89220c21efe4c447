input = "a"
output = "y"
slew_ps = 20
load_ff = 0
netlist = "aoi22_one_input.v"

# AOI22xp5 pin B2 with A1 = A2 = 0 and B1 = 1
[levels]
one = 1
zero = 0
