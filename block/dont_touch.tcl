# Keep the resizer off our library's cells (masters named al_*); touch.tcl lifts it for CTS.
set avant_cells [list]
foreach inst [get_cells *] {
  if { [string match "al_*" [get_property $inst ref_name]] } {
    lappend avant_cells $inst
  }
}
set_dont_touch $avant_cells
puts "avant_block: dont_touch on [llength $avant_cells] library cells"
