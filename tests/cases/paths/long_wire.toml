# Two 1 mm Metal2 ladders, where wire resistance shows
verilog = "long_wire.v"
top = "long_wire"
input = "in"
output = "out"
slew_ns = 0.2
load_pf = 0.005

[case]
high = 1
low = 0

[nets]
n1 = "ladder_1mm"
n2 = "ladder_1mm"
