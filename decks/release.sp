agedlib three-state release {cell} {related} to {pin} when {when} output tied to {rail} slew {slew_ns} ns
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

vdd vdd 0 {vdd}
vss vss 0 0
vedge in_edge 0 pwl(0 {start} {t_start} {start} {t_end} {final})
{side_sources}

{instance}
vhold out {rail} 0

.control
tran 1p {stop} 0 {max_step}
meas tran i0 find i(vhold) at={before}
let release = {release} * i0
let upper = {upper} * i0
let lower = {lower} * i0
meas tran d trig v(in_edge) val={level_in} {in_edge}=1 targ i(vhold) val=$&release cross=1
meas tran s trig i(vhold) val=$&upper cross=1 targ i(vhold) val=$&lower cross=1
.endc
.end
