# 2 mm of minimum-width Metal2
#
# Per-micron figures as in ladder_200um.toml, from the kit technology LEF.
kind = "ladder"
length_um = 2000.0
segments = 40
ohm_per_um = 0.515
ff_per_um = 0.093
