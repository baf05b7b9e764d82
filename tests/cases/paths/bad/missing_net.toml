# Path whose wire names a net case that does not exist
verilog = "../chain.v"
top = "chain"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01

[case]
high = 1
low = 0

[nets]
n1 = "absent"
