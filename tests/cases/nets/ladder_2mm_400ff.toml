# 2 mm of minimum-width Metal2 with 400 fF beyond its far end
#
# The wire of ladder_2mm.toml; the lumped load stands for a large receiver or a
# pad beyond the wire, which shields the driver pin most of all.
kind = "ladder"
length_um = 2000.0
segments = 40
ohm_per_um = 0.515
ff_per_um = 0.093
far_ff = 400.0
