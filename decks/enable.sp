agedlib three-state enable {cell} {related} to {pin} when {when} load {load_pf} pF slews {slews_ns} ns {bus_hold}
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

vdd vdd 0 {vdd}
vss vss 0 0
vedge in_edge 0 pwl(0 0 1 0)
{side_sources}

{instance}
cload out 0 {load_pf}p

* bus hand-over: the driver drives the final level, is disabled, and the bus pulls the output
* to the other rail before the driver is enabled again. A start from the operating point of the
* disabled driver leaves the node between its series output devices drained, which only a long
* idle bus does, and the node keeps draining while the bus holds the output.
{bus}

.control
{runs}
.endc
.end
