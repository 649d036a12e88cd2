small-signal capacitance of a disabled three-state output at each bias
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
{instances}

.control
let bias = 0
let k = 0
while k < {points}
{alters}
ac lin 1 {frequency} {frequency}
{prints}
destroy all
let k = k + 1
let bias = k * {vdd} / ({points} - 1)
end
.endc
.end
