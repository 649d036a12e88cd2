* device lines the reader must refuse
.subckt short_terminal Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt bad_width Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=wide l=130.00n
.ends

.subckt resistor Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
R0 Y VSS 1meg
.ends

.subckt no_end Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
