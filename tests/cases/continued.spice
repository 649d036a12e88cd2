* inverter with its device lines continued
.SUBCKT Continued Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS SG13_LV_NMOS w=740.00n $ width of one finger
+ l=0.13U
+ ng=2 m=3
.ends
