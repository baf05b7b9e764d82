# The two cells added with the one-edge three-state groups: xnor2_1 passes the edge through its
# A input with B high, and einvn_2 drives inv_1 over a short net
verilog = "three_state.v"
top = "three_state"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01
# OpenSTA 3.1.0 keeps one slew a pin, the largest over the arcs into it, the arcs that case analysis
# disables included. The path check disables each of those edges here: einvn_2's enable and disable
# arcs from TE_B, and xnor2's when !B group of A, whose slew would otherwise set u1/Y's.

[case]
high = 1
low = 0

[nets]
n1 = "pi_300um"
n2 = "short"
