# inv_1 driving one receiver inv_1 through no wire, at the point where the library measures the pin
# capacitance: the receiver loaded by 9.6 fF, its input slew near the third slew (174 ps at typ).
# OpenSTA reads no receiver capacitance, so the driver is loaded by the receiver's pin capacitance
# alone. make pinload measures that capacitance at the same point in a fresh run.
verilog = "receiver_pair.v"
top = "receiver_pair"
input = "in"
output = "out"
slew_ns = 1.263
load_pf = 0.0096

[case]

[nets]

