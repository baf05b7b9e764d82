# 200 um of minimum-width Metal2 shared by several receivers
#
# Every receiver joins the far end through one Via1 cut, whose RESISTANCE
# is 20 ohm in the kit technology LEF.
kind = "ladder"
length_um = 200.0
segments = 4
ohm_per_um = 0.515
ff_per_um = 0.093
pin_ohm = 20.0
# receivers that the solver and playback checks join to the far end
receivers = 3
