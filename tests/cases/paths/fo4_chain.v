// Eight stages of inv_1, nand2_1, nor2_1 and xor2_1 without wires. Each inner net also drives three
// inv_1, each of which drives one more inv_1: a fanout of four, as a synthesised netlist has it.

module fo4_chain (in, high, low, out);
  input in, high, low;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;
  wire f1_1, g1_1, f1_2, g1_2, f1_3, g1_3;
  wire f2_1, g2_1, f2_2, g2_2, f2_3, g2_3;
  wire f3_1, g3_1, f3_2, g3_2, f3_3, g3_3;
  wire f4_1, g4_1, f4_2, g4_2, f4_3, g4_3;
  wire f5_1, g5_1, f5_2, g5_2, f5_3, g5_3;
  wire f6_1, g6_1, f6_2, g6_2, f6_3, g6_3;
  wire f7_1, g7_1, f7_2, g7_2, f7_3, g7_3;

  sg13g2_inv_1 u0 (.A(in), .Y(n1));
  sg13g2_nand2_1 u1 (.A(n1), .B(high), .Y(n2));
  sg13g2_nor2_1 u2 (.A(low), .B(n2), .Y(n3));
  sg13g2_inv_1 u3 (.A(n3), .Y(n4));
  sg13g2_nand2_1 u4 (.A(high), .B(n4), .Y(n5));
  sg13g2_nor2_1 u5 (.A(n5), .B(low), .Y(n6));
  sg13g2_xor2_1 u6 (.A(low), .B(n6), .X(n7));
  sg13g2_inv_1 u7 (.A(n7), .Y(out));

  sg13g2_inv_1 f11 (.A(n1), .Y(f1_1));
  sg13g2_inv_1 g11 (.A(f1_1), .Y(g1_1));
  sg13g2_inv_1 f12 (.A(n1), .Y(f1_2));
  sg13g2_inv_1 g12 (.A(f1_2), .Y(g1_2));
  sg13g2_inv_1 f13 (.A(n1), .Y(f1_3));
  sg13g2_inv_1 g13 (.A(f1_3), .Y(g1_3));
  sg13g2_inv_1 f21 (.A(n2), .Y(f2_1));
  sg13g2_inv_1 g21 (.A(f2_1), .Y(g2_1));
  sg13g2_inv_1 f22 (.A(n2), .Y(f2_2));
  sg13g2_inv_1 g22 (.A(f2_2), .Y(g2_2));
  sg13g2_inv_1 f23 (.A(n2), .Y(f2_3));
  sg13g2_inv_1 g23 (.A(f2_3), .Y(g2_3));
  sg13g2_inv_1 f31 (.A(n3), .Y(f3_1));
  sg13g2_inv_1 g31 (.A(f3_1), .Y(g3_1));
  sg13g2_inv_1 f32 (.A(n3), .Y(f3_2));
  sg13g2_inv_1 g32 (.A(f3_2), .Y(g3_2));
  sg13g2_inv_1 f33 (.A(n3), .Y(f3_3));
  sg13g2_inv_1 g33 (.A(f3_3), .Y(g3_3));
  sg13g2_inv_1 f41 (.A(n4), .Y(f4_1));
  sg13g2_inv_1 g41 (.A(f4_1), .Y(g4_1));
  sg13g2_inv_1 f42 (.A(n4), .Y(f4_2));
  sg13g2_inv_1 g42 (.A(f4_2), .Y(g4_2));
  sg13g2_inv_1 f43 (.A(n4), .Y(f4_3));
  sg13g2_inv_1 g43 (.A(f4_3), .Y(g4_3));
  sg13g2_inv_1 f51 (.A(n5), .Y(f5_1));
  sg13g2_inv_1 g51 (.A(f5_1), .Y(g5_1));
  sg13g2_inv_1 f52 (.A(n5), .Y(f5_2));
  sg13g2_inv_1 g52 (.A(f5_2), .Y(g5_2));
  sg13g2_inv_1 f53 (.A(n5), .Y(f5_3));
  sg13g2_inv_1 g53 (.A(f5_3), .Y(g5_3));
  sg13g2_inv_1 f61 (.A(n6), .Y(f6_1));
  sg13g2_inv_1 g61 (.A(f6_1), .Y(g6_1));
  sg13g2_inv_1 f62 (.A(n6), .Y(f6_2));
  sg13g2_inv_1 g62 (.A(f6_2), .Y(g6_2));
  sg13g2_inv_1 f63 (.A(n6), .Y(f6_3));
  sg13g2_inv_1 g63 (.A(f6_3), .Y(g6_3));
  sg13g2_inv_1 f71 (.A(n7), .Y(f7_1));
  sg13g2_inv_1 g71 (.A(f7_1), .Y(g7_1));
  sg13g2_inv_1 f72 (.A(n7), .Y(f7_2));
  sg13g2_inv_1 g72 (.A(f7_2), .Y(g7_2));
  sg13g2_inv_1 f73 (.A(n7), .Y(f7_3));
  sg13g2_inv_1 g73 (.A(f7_3), .Y(g7_3));
endmodule
