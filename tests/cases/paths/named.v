// The four cells added after the first five, in one path: a strong buffer, the data input of a
// mux, an AOI input, and the three-state buffer on a short net into an inverter (design review
// finding 9: OpenSTA adds the Z capacitance to the net load)

module named (in, high, low, out);
  input in, high, low;
  output out;
  wire n1, n2, n3, n4;

  sg13g2_buf_8 u1 (.A(in), .X(n1));
  sg13g2_mux2_1 u2 (.A0(n1), .A1(low), .S(low), .X(n2));
  sg13g2_a221oi_1 u3 (.A1(n2), .A2(high), .B1(low), .B2(low), .C1(low), .Y(n3));
  sg13g2_ebufn_2 u4 (.A(n3), .TE_B(low), .Z(n4));
  sg13g2_inv_1 u5 (.A(n4), .Y(out));
endmodule
