# Net of a kind the reader does not know
kind = "tree"
ohm = 10.0
ff = 2.0
