// Six-bit magnitude comparator with one-bit ports, for deep paths loaded by pins

module compare (
  input  wire a0, a1, a2, a3, a4, a5,
  input  wire b0, b1, b2, b3, b4, b5,
  output wire gt,
  output wire eq
);

  wire [5:0] a = {a5, a4, a3, a2, a1, a0};
  wire [5:0] b = {b5, b4, b3, b2, b1, b0};

  assign gt = a > b;
  assign eq = a == b;

endmodule
