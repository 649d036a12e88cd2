agedlib hot-carrier events {cell} at {corner}, slew {slew_ns} ns, load {load_pf} pF, one instance for each event
.options {options}
{models}
.include '{netlist}'

* the cell with a 0 V source in series with every drain, so that each device current can be read
{subcircuit}

vdd vdd 0 {vdd}
vss vss 0 0
.model bushold sw vt=0.5 vh=0.1 ron=100 roff=1e12

{instances}

* charge of each device over the times when its drain to source voltage exceeds half the supply
.control
tran 1p {stop_ns}n 0 {max_step_ns}n
{measures}
.endc
.end
