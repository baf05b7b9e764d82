// Five-stage chain through every cell of the library

module chain (in, high, low, out);
  input in, high, low;
  output out;
  wire n1, n2, n3, n4;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(high), .Y(n2));
  sg13g2_a21oi_1 u3 (.A1(n2), .A2(high), .B1(low), .Y(n3));
  sg13g2_xor2_1 u4 (.A(n3), .B(low), .X(n4));
  sg13g2_nor2_1 u5 (.A(n4), .B(low), .Y(out));
endmodule
