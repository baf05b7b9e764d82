# Pi net without its far capacitance
kind = "pi"
near_ff = 5.0
ohm = 50.0
