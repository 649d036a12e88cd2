* two inverters from A and B driving the same output
.subckt shorted_output Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

* the same pair on an internal net, which drives an inverter to Y
.subckt shorted_net Y A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 net1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 net1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP2 Y net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN2 Y net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
