* a keeper pair beside a buffer from A, so state is held but nothing clocks it
.subckt keeper Y A VDD VSS
XP0 a_b A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 a_b A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 Y a_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 Y a_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP2 hold hold_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN2 hold hold_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP3 hold_b hold VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN3 hold_b hold VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
