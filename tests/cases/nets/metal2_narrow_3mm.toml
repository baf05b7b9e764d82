# 3 mm of minimum-width Metal2 to two receivers
#
# Per-micron figures as in ladder_200um.toml, from the kit technology LEF, and one
# Via1 cut of 20 ohm to each receiver as in fanout_200um.toml. The net of design
# review finding 47, on which the Ceff iteration cycled.
kind = "ladder"
length_um = 3000.0
segments = 60
ohm_per_um = 0.515
ff_per_um = 0.093
pin_ohm = 20.0
receivers = 2
