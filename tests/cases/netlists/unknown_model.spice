* High-voltage pull-down the reader does not model

.subckt inv_m2 Y A VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=740.00n l=450.00n ng=1 m=2
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
