sg13g2_dlhq_1 setup: D rises {offset} ns before the 50 % point of the falling GATE, Q at {load} pF
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options reltol=1e-4 trtol=0.01 chgtol=1e-16

vdd vdd 0 {vdd}
vss vss 0 0
vgate gate 0 pwl(0 {vdd} {gate_start}n {vdd} {gate_end}n 0)
vd d 0 pwl(0 0 {d_start}n 0 {d_end}n {vdd})
x1 q d gate vdd vss sg13g2_dlhq_1
cload q 0 {load}p

.control
tran 1p {stop}n 0 5p
meas tran delay trig v(d) val={half} rise=1 targ v(q) val={half} rise=1
meas tran final find v(q) at={stop_less}n
.endc
.end
