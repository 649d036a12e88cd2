# arrival at y for each edge at a, the driver enabled and no wire or pin load on y
read_liberty $library
read_verilog $netlist
link_design inv_ebufn_inv
set_case_analysis 0 [get_ports te_b]
set_input_transition $slew [get_ports a]
puts "edge rise"
report_checks -rise_from [get_ports a] -to [get_ports y] -unconstrained -path_delay max -digits 6
puts "edge fall"
report_checks -fall_from [get_ports a] -to [get_ports y] -unconstrained -path_delay max -digits 6
