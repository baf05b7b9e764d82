# Chain of the five cells with short, ladder and pi nets
verilog = "chain.v"
top = "chain"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01

[case]
high = 1
low = 0

[nets]
n1 = "short"
n2 = "ladder_200um"
n3 = "ladder_1mm"
n4 = "pi_300um"
