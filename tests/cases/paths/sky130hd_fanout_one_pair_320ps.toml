input = "a"
output = "y"
slew_ps = 320
load_ff = 0
netlist = "sky130hd_fanout_one_pair.v"

[levels]
