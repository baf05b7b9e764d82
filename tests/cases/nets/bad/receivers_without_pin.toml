# Ladder with three receivers and no pin resistance to join them
kind = "ladder"
length_um = 200.0
segments = 4
ohm_per_um = 0.515
ff_per_um = 0.093
receivers = 3
