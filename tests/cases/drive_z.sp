drive of sg13g2_ebufn_2 from A with the driver enabled, the net load less the own capacitance of Z
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options reltol=1e-4 trtol=0.01 chgtol=1e-16

vdd vdd 0 {vdd}
vss vss 0 0
vte te 0 0
va a 0 pwl(0 {start} 0.05n {start} {end}n {final})
x1 z a te vdd vss sg13g2_ebufn_2
cload z 0 {load}p

.control
tran 1p {stop}n 0 2p
meas tran delay trig v(a) val={input_level} {edge}=1 targ v(z) val={output_level} {edge}=1
meas tran slew trig v(z) val={first} {edge}=1 targ v(z) val={second} {edge}=1
meas tran settled find v(z) at={stop_less}n
.endc
.end
