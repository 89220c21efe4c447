input = "a"
output = "y"
slew_ps = 20
load_ff = 0
netlist = "sky130hd_fanout_one_chain.v"

[levels]
zero = 0
