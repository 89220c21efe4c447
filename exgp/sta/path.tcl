foreach library $::env(EXGP_LIBERTIES) {
  read_liberty $library
}
# the commands and reports in ps and fF whatever the units of the libraries
set_cmd_units -time ps -capacitance fF
read_verilog $::env(EXGP_NETLIST)
link_design $::env(EXGP_TOP)

set input [get_ports $::env(EXGP_INPUT)]
set output [get_ports $::env(EXGP_OUTPUT)]
set_input_transition $::env(EXGP_SLEW) $input
set_load $::env(EXGP_LOAD) $output
foreach {port level} $::env(EXGP_LEVELS) {
  set_case_analysis $level [get_ports $port]
}

proc report_path {delay edge} {
  global input output
  report_checks -path_delay $delay -${edge}_from $input -to $output -unconstrained -format full -digits 4 \
    -fields {slew cap}
}

# arcs left by case analysis on each stage
set held {}
foreach instance $::env(EXGP_STAGES) {
  foreach edge [join [get_timing_edges -of_objects [get_cells $instance]]] {
    if {[$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
      lappend held $edge
    } else {
      puts "exgp arc $instance [get_name [$edge from_pin]] [get_name [$edge to_pin]] [$edge sense] [$edge cond]"
    }
  }
}

if {$::env(EXGP_RUN) eq "disabled"} {
  # case analysis alone still merges the slews of the held arcs into each stage output, so this run
  # disables them outright to time the sensitised arcs only
  foreach edge $held {
    set_disable_timing $edge
  }
  foreach edge {rise fall} {
    puts "exgp section disabled $edge"
    report_path max $edge
  }
} elseif {$::env(EXGP_RUN) eq "kit"} {
  # the plain run's max analysis, on the kit's own library read in place of the written one
  foreach edge {rise fall} {
    puts "exgp section max $edge"
    report_path max $edge
  }
} elseif {$::env(EXGP_RUN) eq "plain"} {
  foreach delay {max min} {
    foreach edge {rise fall} {
      puts "exgp section $delay $edge"
      report_path $delay $edge
    }
  }

  # every arc into a stage output, held or not, with the input slew, delay and output slew it gives;
  # report_dcalc prints these without the arc's when, so each arc is asked for on its own. These tables
  # stay in the libraries' unit of time whatever set_cmd_units says, as does the SDF
  set scene [sta::cmd_scene]
  foreach delay {max min} {
    foreach instance $::env(EXGP_STAGES) {
      foreach edge [join [get_timing_edges -of_objects [get_cells $instance]]] {
        set state [expr {$edge in $held ? "held" : "left"}]
        foreach arc [$edge timing_arcs] {
          puts "exgp dcalc $delay $instance [get_name [$edge from_pin]] [$arc from_edge] [$arc to_edge] $state\
[$edge cond]"
          puts [sta::report_delay_calc_cmd $edge $arc $scene $delay $::env(EXGP_DIGITS)]
        }
      }
    }
  }

  # the SDF written from these delays must give the same path when read back
  write_sdf -digits $::env(EXGP_DIGITS) $::env(EXGP_SDF)
  read_sdf $::env(EXGP_SDF)
  foreach edge {rise fall} {
    puts "exgp section sdf $edge"
    report_path max $edge
  }
  puts "exgp section annotation"
  report_annotated_delay
} else {
  puts "exgp error: EXGP_RUN is $::env(EXGP_RUN), not plain, disabled or kit"
  exit 1
}
