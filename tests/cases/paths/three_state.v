// xnor2_1 with B high (Y follows A), then the inverting three-state buffer enabled on a short net
// into an inverter, so that OpenSTA adds the Z capacitance of einvn_2 to the net load

module three_state (in, high, low, out);
  input in, high, low;
  output out;
  wire n1, n2;

  sg13g2_xnor2_1 u1 (.A(in), .B(high), .Y(n1));
  sg13g2_einvn_2 u2 (.A(n1), .TE_B(low), .Z(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(out));
endmodule
