# -----------------------------------------------------------------------------
# path_arrival.tcl
# Arrival of one sensitised path through its stage cells
# -----------------------------------------------------------------------------

proc path_arrival {library netlist top kind start end start_edge sides throughs \
                   loaded period transition load} {

  # -- Library and netlist ----------------------------------------------------
  read_liberty $library
  read_verilog $netlist
  link_design $top
  puts "path_arrival units [sta::unit_scale time] [sta::unit_scale capacitance]"

  # -- Constraints ------------------------------------------------------------
  create_clock -name path_clock -period $period
  set_input_delay 0 -clock path_clock [get_ports $start]
  set_output_delay 0 -clock path_clock [get_ports $end]
  set_input_transition $transition [get_ports $start]

  # -- Output loads -----------------------------------------------------------
  # Every output port of the design on a path net takes the load, the end port
  # and any primary output in the middle of the path alike.
  foreach port $loaded {
    set_load $load [get_ports $port]
  }

  # -- Side state -------------------------------------------------------------
  foreach side $sides {
    lassign $side port level
    set_case_analysis $level [get_ports $port]
  }

  # -- Path -------------------------------------------------------------------
  # Name the edge of every stage output, so that a stage left non-unate by its
  # timing group cannot hand over the other edge.
  set options [list -path_delay $kind -${start_edge}_from [get_ports $start]]
  foreach through $throughs {
    lassign $through pin edge
    lappend options -${edge}_through [get_pins $pin]
  }
  lappend options -to [get_ports $end]
  set path_ends [find_timing_paths {*}$options]
  puts "path_arrival paths [llength $path_ends]"

  # -- Points -----------------------------------------------------------------
  # Times are printed in seconds, as OpenSTA holds them.
  foreach path_end $path_ends {
    foreach point [get_property $path_end points] {
      puts "path_arrival point [get_full_name [$point pin]] [$point edge] [$point arrival]"
    }
    puts "path_arrival arrival [$path_end data_arrival_time]"
  }

  # -- Closing line -----------------------------------------------------------
  puts "path_arrival end"
}
