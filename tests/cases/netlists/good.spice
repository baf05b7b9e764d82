* Inverter with a doubled pull-down

.subckt inv_m2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
+ ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=2
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
