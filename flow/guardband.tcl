read_liberty $liberty
read_verilog $netlist
link_design $top

source [file join [file dirname [info script]] constraints.tcl]

# paths that differ only in their edges are dropped here, and those that differ only in their
# conditional arcs by the caller
report_checks -path_delay max -group_path_count $path_count -endpoint_path_count $path_count \
  -unique_paths_to_endpoint -format json > $out_dir/paths.json
write_sdf -digits 4 -no_timestamp -no_version $out_dir/timing.sdf
