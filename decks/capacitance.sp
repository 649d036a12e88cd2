agedlib pin capacitance {cell} {related} slew {slew_ns} ns load {load_pf} pF
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

* each input edge drives its own instances, so that both start from the operating point
vdd vdd 0 {vdd}
vss vss 0 0
vrise in_rise 0 pwl(0 0 {t_start} 0 {t_end} {vdd})
vfall in_fall 0 pwl(0 {vdd} {t_start} {vdd} {t_end} 0)

{instances}

.tran {step} {stop} 0 {max_step}

{measures}
.end
