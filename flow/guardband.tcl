read_liberty $liberty
read_verilog $netlist
link_design $top

source [file join [file dirname [info script]] constraints.tcl]

# paths that differ only in their edges are dropped here, and those that differ only in their
# conditional arcs by the caller
report_checks -path_delay max -group_path_count $path_count -endpoint_path_count $path_count \
  -unique_paths_to_endpoint -format json > $out_dir/paths.json
write_sdf -digits 4 -no_timestamp -no_version $out_dir/timing.sdf

# under conditional timing OpenSTA disables the group without when of every cell that has a
# conditional group, so the edges of each listed pin pair are counted to show that one is left
report_disabled_edges > $out_dir/disabled.txt
set disabled [open $out_dir/disabled.txt]
set counts [open $out_dir/edge_counts.txt w]
foreach line [split [read $disabled] "\n"] {
  if { [llength $line] >= 4 } {
    lassign $line instance from to
    set edges [get_timing_edges -from $instance/$from -to $instance/$to]
    puts $counts "$instance $from $to [llength $edges]"
  }
}
close $disabled
close $counts
