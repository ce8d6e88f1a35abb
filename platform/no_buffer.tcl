# repair_design stops with RSZ-0022 and clock_tree_synthesis with RSZ-0110 while no Liberty
# cell is a buffer, so both are left out until the library holds one. The clock then stays
# one net from its port to the registers.
if {[llength [get_lib_cells -quiet -filter "is_buffer==1" *]] == 0} {
  proc repair_design_helper {} {
    puts "no buffer in the library: repair_design is left out"
  }
  proc clock_tree_synthesis {args} {
    puts "no buffer in the library: the clock net is not buffered"
  }
}
