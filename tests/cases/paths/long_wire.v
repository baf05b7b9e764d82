// Weak drivers on two 1 mm wires

module long_wire (in, high, low, out);
  input in, high, low;
  output out;
  wire n1, n2;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_xor2_1 u2 (.A(high), .B(n1), .X(n2));
  sg13g2_nor2_1 u3 (.A(low), .B(n2), .Y(out));
endmodule
