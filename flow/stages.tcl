read_liberty $liberty
read_verilog $netlist
link_design $top

source [file join [file dirname [info script]] constraints.tcl]

# every edge between the two pins of each stage, with the delays of its arcs. report_edges
# takes no redirection, so its output is caught and written here. with_output_to_variable
# runs the command in its own scope and returns its error instead of raising it, so the
# command is built before the call and its result checked.
set k 0
foreach {instance from to} $stages {
  set report [list report_edges -from $instance/$from -to $instance/$to -digits 6]
  set failed [with_output_to_variable edges $report]
  if { $failed != "" } {
    error "stage $k: $failed"
  }
  set stage [open $out_dir/stage_$k.txt w]
  puts -nonewline $stage $edges
  close $stage
  incr k
}

# the path on its own edges
set through [list -${start_edge}_from [get_ports $start]]
foreach {edge pin} $pins {
  lappend through -${edge}_through [get_pins $pin]
}
lappend through -${end_edge}_to [get_ports $end]
report_checks -path_delay max {*}$through -format json > $out_dir/path.json
