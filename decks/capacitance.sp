agedlib pin capacitance {cell} {related} slew {slew_ns} ns load {load_pf} pF
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pwl(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)

{instances}

.tran {step} {stop} 0 {max_step}

{measures}
.end
