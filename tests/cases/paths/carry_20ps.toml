input = "carry_in"
output = "carry_out"
slew_ps = 20
load_ff = 1.5
netlist = "carry_chain.v"

# every bit propagates, so carry_out follows carry_in
[levels]
a0 = 1
b0 = 0
a1 = 0
b1 = 1
a2 = 0
b2 = 1
a3 = 1
b3 = 0
