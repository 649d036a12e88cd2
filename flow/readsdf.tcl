read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdf $sdf

source [file join [file dirname [info script]] constraints.tcl]

report_annotated_delay -report_unannotated > $out_dir/annotated.txt
report_checks -path_delay max -format json > $out_dir/annotated.json
