input = "a"
output = "y"
slew_ps = 80
load_ff = 0
netlist = "fanout_one_chain_R.v"

[levels]
zero = 0
