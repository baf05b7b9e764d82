# a0 through the mapped six-bit comparator to gt, no wires, the other bits equal; the ports gt and eq
# are words of ngspice expressions, which the deck must not leave bare
verilog = "compare_mapped.v"
top = "compare"
input = "a0"
output = "gt"
slew_ns = 0.1
load_pf = 0.005

[case]
b0 = 0
a1 = 1
b1 = 1
a2 = 0
b2 = 0
a3 = 1
b3 = 1
a4 = 0
b4 = 0
a5 = 1
b5 = 1

[nets]
