# The pair with a stage that gives no bound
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
