* CDL with an enable pin the SPICE netlist lacks

.SUBCKT inv_m2 Y A EN VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
