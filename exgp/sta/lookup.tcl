# one arc of one cell at one input transition and load, as OpenSTA looks it up
read_liberty $::env(EXGP_LIBERTY)
read_verilog $::env(EXGP_NETLIST)
link_design top
set_input_transition $::env(EXGP_SLEW) [get_ports $::env(EXGP_PIN)]
set_load $::env(EXGP_LOAD) [get_ports $::env(EXGP_OUTPUT)]
report_dcalc -from cell/$::env(EXGP_PIN) -to cell/$::env(EXGP_OUTPUT) -digits 6
exit
