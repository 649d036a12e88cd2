inv_ebufn_inv: sg13g2_inv_1 into sg13g2_ebufn_2 enabled into sg13g2_inv_1, {edge} edge at a
.lib '{model_lib}' {model_section}
{includes}
.temp {temp}
.options reltol=1e-4 trtol=0.01 chgtol=1e-16

vdd vdd 0 {vdd}
vss vss 0 0
vte te_b 0 0
va a 0 pwl(0 {start} 0.05n {start} {end}n {final})
xu0 n a vdd vss sg13g2_inv_1
xu1 z n te_b vdd vss sg13g2_ebufn_2
xu2 y z vdd vss sg13g2_inv_1

.control
tran 1p {stop}n 0 2p
meas tran delay trig v(a) val={half} {edge}=1 targ v(y) val={half} {edge}=1
meas tran settled find v(y) at={stop_less}n
.endc
.end
