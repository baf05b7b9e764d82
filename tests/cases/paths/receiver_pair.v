// inv_1 driving one receiver inv_1, no wire

module receiver_pair (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(out));
endmodule
