// Small design for the mapping check

module small (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire d,
  input  wire e,
  output wire ready_n,
  output wire idle_n,
  output wire grant_n,
  output wire parity,
  output wire enable_n
);

  assign ready_n  = ~(a & b);
  assign idle_n   = ~(c | d);
  assign grant_n  = ~((a & c) | e);
  assign parity   = b ^ d;
  assign enable_n = ~e;

endmodule
