# Short local wire, lumped at the driver
kind = "lumped"
ohm = 15.0
ff = 3.0
