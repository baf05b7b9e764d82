# inv_1 driving one receiver inv_1 through no wire, near the point where the library measures the
# pin capacitance: the receiver loaded by inv_1's third load (39 fF), its input slew near the third
# slew (174 ps at typ). OpenSTA reads no receiver capacitance, so the driver's delay is set by the
# receiver's pin capacitance alone and is judged within 2 %. worstarc.checks.pin_load measures the
# receiver's capacitance in the same pair.
verilog = "receiver_pair.v"
top = "receiver_pair"
input = "in"
output = "out"
slew_ns = 1.263
load_pf = 0.039

[case]

[nets]

[stage]
pin = "u1/Y"
bound_percent = 2.0
