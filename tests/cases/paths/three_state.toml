# The two cells added with the one-edge three-state groups: xnor2_1 passes the edge through its
# A input with B high, and einvn_2 drives inv_1 over a short net
verilog = "three_state.v"
top = "three_state"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01
# OpenSTA keeps one slew a pin, the largest over the arcs into it. The path check disables the arcs
# from constant pins (TE_B, B), as OpenSTA's later "dcalc: no slew merge for constant disabled arcs"
# does and the installed 3.1.0 does not, which took the disable arcs' slews out of u2/Z. What is
# left is u1/Y, whose slew OpenSTA takes from the largest over every group of xnor2's A arc, the
# when !B group for A falling, 0.307 ns against the when B group's 0.150 ns. That made the rising
# input read +12.4 % at typ and +13.9 % at slow, a listed miss. With the pin capacitance taken
# between the input's slew thresholds it reads +8.7 % and +9.6 % (+9.1 % and +9.8 % with
# ccs_ceff), inside the bound by a small margin. The library no longer writes a group without when
# beside the when groups, and the slew is the same, since OpenSTA merges the other when group's.

[case]
high = 1
low = 0

[nets]
n1 = "pi_300um"
n2 = "short"
