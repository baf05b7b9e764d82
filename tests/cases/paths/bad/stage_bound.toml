# The pair with a stage bound past the whole path's 10 %
verilog = "../receiver_pair.v"
top = "receiver_pair"
input = "in"
output = "out"
slew_ns = 1.263
load_pf = 0.039

[case]

[nets]

[stage]
pin = "u1/Y"
bound_percent = 12.5
