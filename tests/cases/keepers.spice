* independent keeper pairs beside a buffer from A, three and four of them
.subckt keepers_three Y A VDD VSS
XP0 a_b A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 a_b A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 Y a_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 Y a_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP10 hold1 hold1_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN10 hold1 hold1_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP11 hold1_b hold1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN11 hold1_b hold1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP20 hold2 hold2_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN20 hold2 hold2_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP21 hold2_b hold2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN21 hold2_b hold2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP30 hold3 hold3_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN30 hold3 hold3_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP31 hold3_b hold3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN31 hold3_b hold3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt keepers_four Y A VDD VSS
XP0 a_b A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 a_b A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 Y a_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 Y a_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP10 hold1 hold1_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN10 hold1 hold1_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP11 hold1_b hold1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN11 hold1_b hold1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP20 hold2 hold2_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN20 hold2 hold2_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP21 hold2_b hold2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN21 hold2_b hold2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP30 hold3 hold3_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN30 hold3 hold3_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP31 hold3_b hold3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN31 hold3_b hold3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP40 hold4 hold4_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN40 hold4 hold4_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP41 hold4_b hold4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN41 hold4_b hold4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
