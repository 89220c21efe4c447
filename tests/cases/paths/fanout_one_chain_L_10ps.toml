input = "a"
output = "y"
slew_ps = 10
load_ff = 0
netlist = "fanout_one_chain_L.v"

[levels]
zero = 0
