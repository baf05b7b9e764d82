# inv_1 driving one receiver inv_1 through no wire, the receiver loaded by 9.6 fF as where the library
# measures the pin capacitance, its input slew about 174 ps at typ (the library measures at 130 ps
# at typ and 195 ps at slow). OpenSTA reads no receiver capacitance, so the driver is loaded by the
# receiver's pin capacitance alone. make pinload measures that capacitance in a fresh run.
verilog = "receiver_pair.v"
top = "receiver_pair"
input = "in"
output = "out"
slew_ns = 1.263
load_pf = 0.0096

[case]

[nets]

