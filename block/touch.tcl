# CTS must reach our cells' clock pins (it will not touch a dont_touch clock pin): lift the
# dont_touch of dont_touch.tcl; POST_CTS_TCL sets it again.
set avant_cells [list]
foreach inst [get_cells *] {
  if { [string match "al_*" [get_property $inst ref_name]] } {
    lappend avant_cells $inst
  }
}
unset_dont_touch $avant_cells
puts "avant_block: dont_touch lifted on [llength $avant_cells] library cells for CTS"
