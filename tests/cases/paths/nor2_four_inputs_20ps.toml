input = "a"
output = "y"
slew_ps = 20
load_ff = 0
netlist = "nor2_four_inputs.v"

# NOR2x1 pin A with B = 0
[levels]
zero = 0
