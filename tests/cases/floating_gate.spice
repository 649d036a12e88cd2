* inverter whose nMOS gate net is driven by nothing
.subckt floating_gate Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y open VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
