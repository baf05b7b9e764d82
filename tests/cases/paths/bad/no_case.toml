# Path that leaves the side input low without a case value
verilog = "../chain.v"
top = "chain"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01

[case]
high = 1

[nets]
n1 = "short"
