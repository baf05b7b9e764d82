# Cases that the draw with seed 20261223 (`worstarc playback --draw --seed 20261223`) found to miss,
# kept so that every playback runs them besides the draw of tests/cases/playback.toml. They lie off
# the grids of the libraries of 97f1223, and the playback fails on them once a grid comes near.
seed = 20261223

[[case]]
name = "typ_1p20V_25C/sg13g2_xor2_1/B->X/fall/seed20261223_2"
corner = "typ_1p20V_25C"
cell = "sg13g2_xor2_1"
pin = "X"
related = "B"
timing_type = "combinational"
when = ""
edge = "fall"
slew = 0.6169054
load = 0.0103792

[[case]]
name = "typ_1p20V_25C/sg13g2_xor2_1/B->X/fall/seed20261223_4"
corner = "typ_1p20V_25C"
cell = "sg13g2_xor2_1"
pin = "X"
related = "B"
timing_type = "combinational"
when = ""
edge = "fall"
slew = 1.8068012
load = 0.0054286
