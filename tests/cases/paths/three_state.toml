# The two cells added with the one-edge three-state groups: xnor2_1 passes the edge through its
# A input with B high, and einvn_2 drives inv_1 over a short net
verilog = "three_state.v"
top = "three_state"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01
# Found when the path was written (issue 15 build), seen with report_checks -fields {slew} and
# report_dcalc: OpenSTA keeps one slew a pin, the largest over every arc into it. At u1/Y that is the
# xnor2 default arc's A fall (the !B state, 0.307 ns; ngspice 0.159 ns), with the kit library too.
# At u2/Z it is einvn_2's disable arc TE_B ^ -> Z 1Z (0.1516 ns, measured against the testbench's
# pull resistor) while TE_B is held low; the A arc gives 0.0743 ns. The kit writes no disable arc
# that ends on a fall of Z.
listed_miss = "with dmp_ceff_two_pole the rising input reads +20.6 % at typ and +15.7 % at slow, and with ccs_ceff +21.2 %, +16.2 % and +10.2 % for the falling input at typ: OpenSTA takes the slew of u1/Y from xnor2's default arc (the kit library does the same) and the fall slew of u2/Z from einvn_2's disable arc, 0.1516 ns against the A arc's 0.0743 ns"

[case]
high = 1
low = 0

[nets]
n1 = "pi_300um"
n2 = "short"
