# OpenSTA on the routed avant_block at one corner: sta -no_init -no_splash -exit block/sta.tcl
# Environment (set by block_flow.py): STA_CORNER, STA_LIBS (the kit's and our Liberty of the corner),
# STA_NETLIST, STA_SPEF, STA_SDC, STA_OUT (folder), STA_SDF (optional: write an SDF there).
# Prints the worst paths captured at each clock edge (block_flow.py keeps it as <corner>_checks.rpt)
# and writes $STA_OUT/<corner>_endpoints.txt: one line "<capture edge> <max|min> <endpoint pin> <slack ns>"
# per timed endpoint, both clock edges, setup (max) and hold (min).
set corner $::env(STA_CORNER)
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_verilog $::env(STA_NETLIST)
link_design avant_block
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

set out $::env(STA_OUT)
set ends [open $out/${corner}_endpoints.txt.tmp w]
# -rise_to/-fall_to select by the clock edge at the register's clock pin; the line records the edge
# of clk itself (target_clk_edge), so a latch behind the clock inverter counts at its real edge.
foreach to {-rise_to -fall_to} {
  foreach delay {max min} {
    set paths [find_timing_paths $to [all_clocks] -path_delay $delay \
                 -group_path_count 10000 -endpoint_path_count 1]
    foreach path $paths {
      set edge [expr {[[$path target_clk_edge] transition] eq "^" ? "rise" : "fall"}]
      puts $ends "$edge $delay [get_full_name [$path pin]] [sta::format_time [$path slack] 4]"
    }
  }
}
close $ends
foreach edge {rise fall} {
  foreach delay {max min} {
    puts "=== $corner: worst [expr {$delay eq "max" ? "setup" : "hold"}] path, clock pin $edge"
    report_checks -${edge}_to [all_clocks] -path_delay $delay -fields {slew cap fanout} -digits 3
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
if { [info exists ::env(STA_SDF)] && $::env(STA_SDF) ne "" } {
  write_sdf -divider . -include_typ -digits 4 $::env(STA_SDF)
}
file rename -force $out/${corner}_endpoints.txt.tmp $out/${corner}_endpoints.txt
