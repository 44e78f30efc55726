# Sourced before the flow's resize and CTS steps. repair_design and clock_tree_synthesis are left
# out, so these steps keep the netlist as it is written, which is the netlist the design's bench runs.
# The library has no clock buffer, so a design with a clock can't be served and stops here.
if { [llength [all_clocks]] > 0 } {
  error "hvsite: the design has clocks, and the platform has no clock buffer"
}
proc repair_design_helper { } {
  puts "hvsite: repair_design left out; the netlist is placed as written"
}
proc clock_tree_synthesis { args } {
  puts "hvsite: no clock and no clock buffer; clock_tree_synthesis left out"
}
