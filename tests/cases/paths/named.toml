# The four cells added after the first five; ebufn_2 drives inv_1 over a short net
verilog = "named.v"
top = "named"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01

[case]
high = 1
low = 0

[nets]
n1 = "ladder_200um"
n2 = "short"
n3 = "pi_300um"
n4 = "short"
