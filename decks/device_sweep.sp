agedlib device sweep {kind}MOS {device} at {corner}, drain at {vds} V, gate from 0 to {end} V
{header}
.include '{wrappers}'
.options {options}

vg g 0 0
{instances}

.control
set wr_singlescale
set wr_vecnames
dc vg 0 {end} {step}
wrdata {data} {currents}
.endc
.end
