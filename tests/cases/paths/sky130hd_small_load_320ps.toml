input = "a"
output = "y"
slew_ps = 320
load_ff = 0
netlist = "sky130hd_small_load.v"

# u1 drives one nand3_1 input
[levels]
one = 1
