# One net with two receivers, one of them off the path
verilog = "fanout.v"
top = "fanout"
input = "in"
output = "out"
slew_ns = 0.05
load_pf = 0.02

[case]
high = 1
low = 0

[nets]
n1 = "fanout_200um"
n2 = "short"
