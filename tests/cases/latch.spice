* D through a transmission gate, open while G is 1, into a pair whose feedback is off
* while the gate is open
.subckt latch Q D G VDD VSS
XP0 d_b D VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 d_b D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 g_b G VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 g_b G VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP2 d_b g_b mem VDD sg13_lv_pmos w=1.12u l=130.00n
XN2 d_b G mem VSS sg13_lv_nmos w=740.00n l=130.00n
XP3 mem_b mem VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN3 mem_b mem VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP4 back_p mem_b VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XP5 mem G back_p VDD sg13_lv_pmos w=420.00n l=130.00n
XN4 back_n mem_b VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN5 mem g_b back_n VSS sg13_lv_nmos w=420.00n l=130.00n
XP6 Q mem VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN6 Q mem VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

* the same latch, with net fight driven both from the stored value and from D
.subckt latch_fight Q Y D G VDD VSS
XP0 d_b D VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 d_b D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 g_b G VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 g_b G VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP2 d_b g_b mem VDD sg13_lv_pmos w=1.12u l=130.00n
XN2 d_b G mem VSS sg13_lv_nmos w=740.00n l=130.00n
XP3 mem_b mem VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN3 mem_b mem VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP4 back_p mem_b VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XP5 mem G back_p VDD sg13_lv_pmos w=420.00n l=130.00n
XN4 back_n mem_b VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN5 mem g_b back_n VSS sg13_lv_nmos w=420.00n l=130.00n
XP6 Q mem VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN6 Q mem VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP7 fight mem_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN7 fight mem_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP8 fight D VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN8 fight D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP9 Y fight VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN9 Y fight VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
