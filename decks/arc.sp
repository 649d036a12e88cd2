agedlib arc {cell} {related} to {pin} when {when} load {load_pf} pF slews {slews_ns} ns
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

* each input edge drives its own instances, so that both start from the operating point
vdd vdd 0 {vdd}
vss vss 0 0
vrise in_rise 0 pwl(0 0 {t_start} 0 {t_end} {vdd})
vfall in_fall 0 pwl(0 {vdd} {t_start} {vdd} {t_end} 0)
{side_sources}

{instances}

* one transient for each input slew, every one from the operating point, so that the
* models and the cell are read once for all slews
.control
{runs}
.endc
.end
