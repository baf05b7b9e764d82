# Path over a netlist that does not parse
verilog = "garbled.v"
top = "garbled"
input = "in"
output = "out"
slew_ns = 0.1
load_pf = 0.01

[case]

[nets]
n1 = "short"
