agedlib three-state enable {cell} {related} to {pin} when {when} load {load_pf} pF slews {slews_ns} ns {start}
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

vdd vdd 0 {vdd}
vss vss 0 0
vedge in_edge 0 pwl(0 0 1 0)
{side_sources}

{instance}
cload out 0 {external_pf}p

* the output at the other rail before the enabling edge: held there through the operating
* point of the disabled driver, or pulled there by the next driver on the bus after this one
* drove the final level. A short hold leaves the node between the series output devices
* charged, so it gives a faster enable than the steady disabled driver.
{bus}

.control
{runs}
.endc
.end
