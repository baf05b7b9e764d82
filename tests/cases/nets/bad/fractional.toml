# Ladder with a fractional segment count
kind = "ladder"
length_um = 200.0
segments = 2.5
ohm_per_um = 0.515
ff_per_um = 0.093
