# The carry from ci through every bit of the mapped eight-bit adder to the sum s7, no wires: each
# net is loaded by the pins of its fanout, the bits set to propagate
verilog = "adder_mapped.v"
top = "adder"
input = "ci"
output = "s7"
slew_ns = 0.2
load_pf = 0.005

[case]
a0 = 1
b0 = 0
a1 = 0
b1 = 1
a2 = 1
b2 = 0
a3 = 0
b3 = 1
a4 = 1
b4 = 0
a5 = 0
b5 = 1
a6 = 1
b6 = 0
a7 = 0
b7 = 1

[nets]
