agedlib three-state disable {cell} {related} to {pin} when {when} output {held} slews {slews_ns} ns
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

vdd vdd 0 {vdd}
vss vss 0 0
vedge in_edge 0 pwl(0 0 1 0)
{side_sources}

{instance}
{hold}

* the release is timed on the driver current, which the held output leaves flowing until the
* driver lets go
.control
{runs}
.endc
.end
