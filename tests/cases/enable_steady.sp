enable of sg13g2_ebufn_2 from the operating point of the disabled driver, output held at the other rail
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options reltol=1e-4 trtol=0.01 chgtol=1e-16

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 {a}
vte te 0 pwl(0 {vdd} 0.05n {vdd} {end}n 0)
x1 z a te vdd vss sg13g2_ebufn_2
cload z 0 {load}p
.ic v(z)={held}

.control
tran 1p {stop}n 0 2p
meas tran start find v(z) at=0.05n
meas tran delay trig v(te) val={input_level} fall=1 targ v(z) val={output_level} {edge}=1
meas tran slew trig v(z) val={first} {edge}=1 targ v(z) val={second} {edge}=1
.endc
.end
