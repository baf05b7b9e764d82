// Shared wire with an off-path receiver

module fanout (in, high, low, out, tap);
  input in, high, low;
  output out, tap;
  wire n1, n2;

  sg13g2_nand2_1 u1 (.A(high), .B(in), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_a21oi_1 u3 (.A1(n1), .A2(high), .B1(low), .Y(tap));
  sg13g2_a21oi_1 u4 (.A1(low), .A2(low), .B1(n2), .Y(out));
endmodule
