input = "a"
output = "y"
slew_ps = 320
load_ff = 0
netlist = "small_load.v"

# u1 drives one NAND3xp33 input, below the first load of the INVx2 grid
[levels]
one = 1
