sg13g2_dfrbpq_1 hold: Q = 1 written by a clock pulse, the next edge {low} ns later captures D = 0, and D rises {offset} ns after it, Q at {load} pF
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp {temp}
.options reltol=1e-4 trtol=0.01 chgtol=1e-16

vdd vdd 0 {vdd}
vss vss 0 0
vreset reset_b 0 {vdd}
vclk clk 0 pwl({clk})
vd d 0 pwl({d})
x1 q clk d reset_b vdd vss sg13g2_dfrbpq_1
cload q 0 {load}p

.control
tran 1p {stop}n 0 5p
meas tran written find v(q) at={before}n
meas tran delay trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
meas tran final find v(q) at={stop_less}n
.endc
.end
