# Lumped net with no receiver
kind = "lumped"
ohm = 15.0
ff = 3.0
receivers = 0
