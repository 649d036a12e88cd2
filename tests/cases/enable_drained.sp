enable of sg13g2_ebufn_2 from the operating point of the disabled driver, with A = 1
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp 25
.options reltol=1e-4 trtol=0.01 chgtol=4e-16

vdd vdd 0 1.2
vss vss 0 0
va a 0 1.2
vte te 0 pwl(0 1.2 0.05n 1.2 {end}n 0)
x1 z a te vdd vss sg13g2_ebufn_2
cload z 0 {load}p
.ic v(z)=0

.control
tran 1p 2n 0 5p
meas tran stack find v(x1.net2) at=0.04n
meas tran delay trig v(te) val=0.6 fall=1 targ v(z) val=0.6 rise=1
.endc
.end
