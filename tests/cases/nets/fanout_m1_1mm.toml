# 1 mm of minimum-width Metal1 fanning out to five receivers
#
# Metal1 figures as in metal1_1500um.toml, from the kit technology LEF, and one
# Via1 cut of 20 ohm to each receiver as in fanout_200um.toml.
kind = "ladder"
length_um = 1000.0
segments = 20
ohm_per_um = 0.844
ff_per_um = 0.069
pin_ohm = 20.0
receivers = 5
