input = "a"
output = "y"
slew_ps = 320
load_ff = 0
netlist = "nand3_fanout_one.v"

# NAND3xp33 pin A drives one INVx2 input, which drives one more
[levels]
one = 1
