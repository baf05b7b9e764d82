// inv_1 driven by the input ramp alone, its output loaded as when the library measures its pin capacitance

module receiver (in, out);
  input in;
  output out;

  sg13g2_inv_1 u1 (.A(in), .Y(out));
endmodule
