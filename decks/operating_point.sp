agedlib operating point {cell} at {corner}, one instance for each input vector and bus value
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0

{instances}

.control
op
{lets}
{prints}
.endc
.end
