* inverter whose nMOS width has a unit that is no SPICE scale
.subckt garbled_unit Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00x l=130.00n
.ends
