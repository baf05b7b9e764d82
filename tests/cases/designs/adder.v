// Eight-bit ripple-carry adder with one-bit ports, for deep paths loaded by pins

module adder (
  input  wire a0, a1, a2, a3, a4, a5, a6, a7,
  input  wire b0, b1, b2, b3, b4, b5, b6, b7,
  input  wire ci,
  output wire s0, s1, s2, s3, s4, s5, s6, s7,
  output wire co
);

  wire [7:0] a = {a7, a6, a5, a4, a3, a2, a1, a0};
  wire [7:0] b = {b7, b6, b5, b4, b3, b2, b1, b0};
  wire [8:0] sum = a + b + ci;

  assign {co, s7, s6, s5, s4, s3, s2, s1, s0} = sum;

endmodule
