# Lumped net with a value given as text
kind = "lumped"
ohm = "15"
ff = 3.0
