{title}
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp 25

vdd vdd 0 1.2
vss vss 0 0
vin a 0 pwl(0 0 0.1n 0 {rise_end}n 1.2 3n 1.2 {fall_end}n 0)
x1 y a vdd vss sg13g2_inv_1
cload y 0 {load}p

.control
tran 0.1p 6n
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.endc
.end
