agedlib {kind} {cell} {related} to {pin} {detail}
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options {options}

* every storage net starts from the state of its instance, which the first measurement checks
vdd vdd 0 {vdd}
vss vss 0 0
{sources}

{instances}
{nodesets}

.control
{runs}
.endc
.end
