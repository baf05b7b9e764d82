* Own test case: a mux written as an AOI and an inverter. With S=0 the pull-up of Y holds the A1
* PMOS in parallel with the on S PMOS, so A1 is not cut off from the rail and the A0 arc keeps a
* when condition on A1.
.SUBCKT mux_aoi X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP0 Sb S VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 Sb S VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN1 Y A0 n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 Sb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y A1 n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n2 S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 p1 A0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP2 p1 Sb VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP3 Y A1 p1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP4 Y S p1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP5 X Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 X Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
