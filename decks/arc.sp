agedlib arc {cell} {related} to {pin} when {when} slew {slew_ns} ns
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pwl(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)
{side_sources}

{instances}

.tran {step} {stop} 0 {max_step}

{measures}
.end
