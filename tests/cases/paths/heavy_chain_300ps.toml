# Eight cells without wires, each inner net loaded by the next stage and three inv_1 that each
# drive twenty more inv_1, so the side receivers hardly move during the edge and draw little of
# their Miller charge; the input ramp's 20 to 80 % time is 300 ps.
verilog = "heavy_chain.v"
top = "heavy_chain"
input = "in"
output = "out"
slew_ns = 0.3
load_pf = 0.01

[case]
high = 1
low = 0

[nets]
