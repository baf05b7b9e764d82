# The point at which the library measures inv_1 A's capacitance: the template's third slew, and
# 9.6 fF a drive on the output. worstarc.checks.pin_load fails when either differs from the build's.
verilog = "receiver.v"
top = "receiver"
input = "in"
output = "out"
slew_ns = 0.174
load_pf = 0.0096

[case]

[nets]
