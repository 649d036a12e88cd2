sg13g2_nor3_2 middle pmos of the pull-up stack with A = 1, B = 0, C = 1
.lib '{model_lib}' {model_section}
.include '{netlist}'
.temp 25
vdd vdd 0 1.2
va a 0 1.2
vb b 0 0
vc c 0 1.2
x1 y a b c vdd 0 sg13g2_nor3_2
.control
op
let out = v(y)
let net2 = v(x1.net2)
let net3 = v(x1.net3)
print out
print net2
print net3
.endc
.end
