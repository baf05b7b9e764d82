# The point at which the library measures inv_1 A's capacitance: a 130 ps input slew at the nominal
# corner (the check scales it by each corner's slew ratio), and 9.6 fF a drive on the output.
# worstarc.checks.pin_load fails when either differs from the build's.
verilog = "receiver.v"
top = "receiver"
input = "in"
output = "out"
slew_ns = 0.13
load_pf = 0.0096

[case]

[nets]
