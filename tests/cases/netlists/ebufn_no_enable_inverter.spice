* Own test case: the devices of sg13g2_ebufn_2 with the NMOS MN1 of the TE_B inverter left
* out, so net3 floats when TE_B is high and the gate of MN3 is undefined.
.subckt ebufn_no_enable_inverter Z A TE_B VDD VSS
XN3 net4 net3 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
XN2 Z net1 net4 VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP2 net2 TE_B VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 m=1
XP3 Z net1 net2 VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 m=1
XP1 net3 TE_B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends
