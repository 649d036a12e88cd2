* multipliers and finger counts that are no positive whole number
.subckt half_multiplier Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n m=0.5
.ends

.subckt no_fingers Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=0
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt negative_multiplier Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n m=-1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt whole_floats Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2.0 m=1e0
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
