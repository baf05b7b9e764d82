# The carry from a0 through every bit of the mapped eight-bit adder to co, no wires: each net is
# loaded by the pins of its fanout, the other bits set to propagate
verilog = "adder_mapped.v"
top = "adder"
input = "a0"
output = "co"
slew_ns = 0.1
load_pf = 0.005

[case]
b0 = 1
ci = 0
a1 = 1
b1 = 0
a2 = 1
b2 = 0
a3 = 1
b3 = 0
a4 = 1
b4 = 0
a5 = 1
b5 = 0
a6 = 1
b6 = 0
a7 = 1
b7 = 0

[nets]
