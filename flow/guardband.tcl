read_liberty $liberty
read_verilog $netlist
link_design $top

create_clock -name virtual -period 10
set_input_delay -clock virtual 0 [all_inputs]
set_input_transition $input_slew [all_inputs]
set_output_delay -clock virtual 0 [all_outputs]
set_load $output_load [all_outputs]

# paths that differ only in their edges are dropped here, and those that differ only in their
# conditional arcs by the caller
report_checks -path_delay max -group_path_count $path_count -endpoint_path_count $path_count \
  -unique_paths_to_endpoint -format json > $out_dir/paths.json
write_sdf -digits 4 -no_timestamp -no_version $out_dir/timing.sdf
