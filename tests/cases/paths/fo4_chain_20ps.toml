# Eight cells without wires, each inner net loaded by the next stage and three inv_1 that each
# drive one more inv_1, so every receiver switches under a light load and draws its Miller charge
# during the edge; the input ramp's 20 to 80 % time is 20 ps.
verilog = "fo4_chain.v"
top = "fo4_chain"
input = "in"
output = "out"
slew_ns = 0.02
load_pf = 0.01

[case]
high = 1
low = 0

[nets]
