netlist = "sky130hd_fo4_chain.v"
input = "a"
output = "y"
slew_ps = 20
load_ff = 0

[levels]
