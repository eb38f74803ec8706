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

proc time_design_write_sdf {sdf} {
  write_sdf -digits 6 -no_timestamp $sdf
}

# -- Closing line -------------------------------------------------------------
proc time_design_done {} {
  puts "time_design done"
}
