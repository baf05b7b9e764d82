# The pair with a stage pin that is an input, not an output
verilog = "../receiver_pair.v"
top = "receiver_pair"
input = "in"
output = "out"
slew_ns = 1.263
load_pf = 0.039

[case]

[nets]

[stage]
pin = "u2/A"
bound_percent = 2.0
