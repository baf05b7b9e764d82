# Lumped net with a broken value line
kind = "lumped"
ohm = 15.0
ff = = 3.0
