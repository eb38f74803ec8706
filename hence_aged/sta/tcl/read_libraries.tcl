# -----------------------------------------------------------------------------
# read_libraries.tcl
# Late and early Liberty linked to the mapped netlist
# -----------------------------------------------------------------------------

proc read_libraries {late early netlist top} {

  # -- Libraries and netlist --------------------------------------------------
  read_liberty -max $late
  read_liberty -min $early
  read_verilog $netlist
  link_design $top

  # -- Cells in use -----------------------------------------------------------
  set types {}
  foreach instance [get_cells *] {
    lappend types [get_property $instance ref_name]
  }
  set types [lsort -unique $types]

  # Ask each library for every cell in use. OpenSTA links an instance to
  # whichever library holds its cell, so a library lacking one stays silent.
  foreach library [get_libs *] {
    set name [get_name $library]
    puts "read_libraries library $name [get_property $library filename]"
    foreach type $types {
      if {[llength [get_lib_cells -quiet $name/$type]] == 0} {
        puts "read_libraries lacks $name $type"
      }
    }
  }

  # -- Closing line -----------------------------------------------------------
  puts "read_libraries instances [llength [get_cells *]]"
}
