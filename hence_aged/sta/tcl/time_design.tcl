# -----------------------------------------------------------------------------
# time_design.tcl
# Longest and shortest path of a mapped design
# -----------------------------------------------------------------------------

# -- Libraries, netlist and delays --------------------------------------------

# Each library comes as a mode and a path. Mode both reads the library for
# the longest and the shortest path alike, max and min read it for one only.
proc time_design_read {libraries netlist top sdf} {
  foreach {mode path} $libraries {
    if {$mode == "both"} {
      read_liberty $path
    } else {
      read_liberty -$mode $path
    }
  }
  read_verilog $netlist
  link_design $top
  if {$sdf != ""} {
    read_sdf $sdf
  }
  puts "time_design instances [llength [get_cells *]]"
}

# -- Constraints --------------------------------------------------------------
proc time_design_constrain {period transition load} {
  create_clock -name vclk -period $period
  set_input_delay 0 -clock vclk [all_inputs]
  set_output_delay 0 -clock vclk [all_outputs]
  set_input_transition $transition [all_inputs]
  set_load $load [all_outputs]
}

# -- Units and wires ----------------------------------------------------------
proc time_design_units {} {
  puts "time_design begin units"
  report_units
  puts "time_design end units"
}

# A net carries wire capacitance only where a wire load model applies, so
# the largest one over every net, early and late, has to be zero. OpenSTA
# returns it in farads.
proc time_design_wires {} {
  set scene [sta::cmd_scene]
  set largest 0.0
  set nets [get_nets *]
  foreach net $nets {
    foreach min_max {min max} {
      set capacitance [$net wire_capacitance $scene $min_max]
      if {$capacitance > $largest} {
        set largest $capacitance
      }
    }
  }
  puts "time_design wires [llength $nets] [format %.6e $largest]"
}

# -- Paths --------------------------------------------------------------------
proc time_design_paths {} {
  foreach kind {max min} {
    puts "time_design begin path $kind"
    report_checks -path_delay $kind -format full -fields {slew cap input_pin net} \
      -digits 6 -no_line_splits
    puts "time_design end path $kind"
  }
}

# -- Annotation and SDF -------------------------------------------------------
proc time_design_annotation {} {
  puts "time_design begin annotation"
  report_annotated_delay -report_unannotated
  puts "time_design end annotation"
}

proc time_design_write_sdf {sdf digits} {
  write_sdf -digits $digits -no_timestamp $sdf
}

# -- Arc delays ---------------------------------------------------------------

# write_sdf keeps one value per output edge of an arc set, so the delay of
# every arc of every combinational arc set goes out beside the SDF. A set
# line names the pins, sense and group, and its arc lines follow it. OpenSTA
# holds the delays in seconds.
proc time_design_arcs {} {
  set scene [sta::cmd_scene]
  puts "time_design begin arcs"
  foreach instance [get_cells *] {
    set name [get_full_name $instance]
    foreach edge [sta::instance_edges $instance] {
      if {[$edge role] != "combinational"} {
        continue
      }
      set group [expr {[$edge cond] == "" ? "default" : "when"}]
      puts "set $name [[$edge from_pin] port_name] [[$edge to_pin] port_name]\
            [$edge sense] $group"
      foreach arc [$edge timing_arcs] {
        puts "arc [$arc from_edge_name] [$arc to_edge_name]\
              [$edge arc_delay $arc $scene min] [$edge arc_delay $arc $scene max]"
      }
    }
  }
  puts "time_design end arcs"
}

# -- Closing line -------------------------------------------------------------
proc time_design_done {} {
  puts "time_design done"
}
