# The stages of heavy_chain with eighty inv_1 behind each of the three side receivers on every inner
# net (about 290 fF, near inv_1's max_capacitance), so the side receivers draw still less of their
# Miller charge during the edge; the input ramp's 20 to 80 % time is 300 ps.
verilog = "heavy80_chain.v"
top = "heavy80_chain"
input = "in"
output = "out"
slew_ns = 0.3
load_pf = 0.01

[case]
high = 1
low = 0

[nets]
