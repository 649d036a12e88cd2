# slew and delay of the data path a to y, at each path type
read_liberty $library
read_verilog $netlist
link_design ebufn_inv
set_input_transition $slew [all_inputs]
set_load $load [get_ports y]
foreach path_type {max min} {
  puts "path $path_type"
  report_checks -from [get_ports a] -to [get_ports y] -path_delay $path_type -unconstrained \
    -fields {slew} -digits 6
}
