* a keeper on its only port, with no input at all
.subckt keeper_noinput SH VDD VSS
XP0 SH hold VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 SH hold VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 hold SH VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN1 hold SH VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
