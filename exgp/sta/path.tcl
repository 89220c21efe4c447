foreach library $::env(EXGP_LIBERTIES) {
  read_liberty $library
}
read_verilog $::env(EXGP_NETLIST)
link_design $::env(EXGP_TOP)

set input [get_ports $::env(EXGP_INPUT)]
set output [get_ports $::env(EXGP_OUTPUT)]
set_input_transition $::env(EXGP_SLEW) $input
set_load $::env(EXGP_LOAD) $output
foreach {port level} $::env(EXGP_LEVELS) {
  set_case_analysis $level [get_ports $port]
}

# max analysis still merges the slews of arcs that case analysis holds off, from side inputs and from the
# other when states of the path pin, so every such arc into a stage is disabled outright; the arcs left are
# printed, and exgp fails the run unless each stage keeps exactly its sensitised arc
foreach instance $::env(EXGP_STAGES) {
  set held {}
  set left {}
  foreach edge [join [get_timing_edges -of_objects [get_cells $instance]]] {
    if {[$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
      lappend held $edge
    } else {
      lappend left $edge
    }
  }
  foreach edge $held {
    set_disable_timing $edge
  }
  foreach edge $left {
    puts "exgp arc $instance [get_name [$edge from_pin]] [get_name [$edge to_pin]] [$edge sense] [$edge cond]"
  }
}

proc report_path {edge} {
  global input output
  report_checks -${edge}_from $input -to $output -unconstrained -format full -digits 4 -fields {slew cap}
}

foreach edge {rise fall} {
  puts "exgp section $edge"
  report_path $edge
}

# the SDF written from these delays must give the same path when read back
write_sdf -digits 4 $::env(EXGP_SDF)
read_sdf $::env(EXGP_SDF)
foreach edge {rise fall} {
  puts "exgp section sdf $edge"
  report_path $edge
}
puts "exgp section annotation"
report_annotated_delay
