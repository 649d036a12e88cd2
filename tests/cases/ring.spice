* a ring of three inversions gated by EN, which oscillates while EN is 1
.subckt ring Y EN VDD VSS
XP0 ring1 EN VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP1 ring1 ring3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 ring1 EN stack VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 stack ring3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP2 ring2 ring1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN2 ring2 ring1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP3 ring3 ring2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN3 ring3 ring2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP4 Y ring3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN4 Y ring3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
