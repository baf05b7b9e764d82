* Own test case: a mux written as an AOI and an inverter. With S=0 the pull-up of Y holds the A1
* PMOS in parallel with the on S PMOS, so A1 is not cut off from the rail and the A0 arc keeps a
* when condition on A1.
.subckt mux_aoi X A0 A1 S VDD VSS
XP0 Sb S VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN0 Sb S VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN1 Y A0 n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n1 Sb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 Y A1 n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN4 n2 S VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 p1 A0 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP2 p1 Sb VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP3 Y A1 p1 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP4 Y S p1 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP5 X Y VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN5 X Y VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
