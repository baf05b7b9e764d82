# Shared ladder with a fractional receiver count
kind = "ladder"
length_um = 200.0
segments = 4
ohm_per_um = 0.515
ff_per_um = 0.093
pin_ohm = 20.0
receivers = 1.5
