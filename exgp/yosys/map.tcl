set design $::env(EXGP_DESIGN)
set top $::env(EXGP_TOP)
set library $::env(EXGP_LIBERTY)
set folder $::env(EXGP_FOLDER)

# mapping
yosys read_liberty -lib $library
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys synth -flatten -noabc -top $top

if {$::env(EXGP_GATES) ne ""} {
    # ABC derives no genlib from a library without a two-input AND, NAND, OR or NOR gate, so the simple gates
    # are put in place one to one; a gate that the library lacks stays and fails the cell check
    yosys techmap -map $::env(EXGP_GATES)
} else {
    # the default script's &nf mapper crashes on a library without a buffer cell, so the older map is used
    yosys abc -liberty $library -script "+strash;dc2;strash;dch,-f;map;topo"
}
yosys opt_clean -purge
yosys check -assert
yosys tee -o $folder/stat.txt stat -liberty $library
yosys write_verilog -noattr $folder/mapped.v
yosys write_json $folder/mapped.json

# the mapped netlist against its RTL, on the cells' own functions
yosys design -reset
yosys read_liberty $library
yosys read_verilog $folder/mapped.v
yosys hierarchy -check -top $top
yosys flatten
yosys rename $top gate
yosys design -stash gate
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys rename $top gold
yosys design -stash gold
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate

yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert

# hierarchy dropped both designs, so they are copied in again for a second proof by SAT
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-inputs miter
