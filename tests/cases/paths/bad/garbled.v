// Chain with a connection that lacks its closing parenthesis

module garbled (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1, .Y(out));
endmodule
