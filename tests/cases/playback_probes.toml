# Playback cases besides the draw of tests/cases/playback.toml: the lumped cases that the draw with
# seed 20261223 (`worstarc playback --draw --seed 20261223`) found to miss, and the RC cases that a
# design review finding names. They lie off the grids of the libraries of 97f1223, and the playback
# fails on them once a grid comes near.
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

# buf_8 rising at 135 ps into both ladders and into 400 fF beyond 2 mm, the cases of design review
# finding 20 of the architecture's review (a probe of the CCS driver), where the driver pin read
# 6.9 %, 9.8 % and 21 % slow in slew before the cell's own output capacitance was modelled

[[rc]]
name = "typ_1p20V_25C/sg13g2_buf_8/A->X/rise/ladder_1mm/finding20"
corner = "typ_1p20V_25C"
cell = "sg13g2_buf_8"
pin = "X"
related = "A"
timing_type = "combinational"
when = ""
edge = "rise"
slew = 0.135
net = "ladder_1mm"
receiver = "sg13g2_inv_1"
receiver_pin = "A"

[[rc]]
name = "typ_1p20V_25C/sg13g2_buf_8/A->X/rise/ladder_2mm/finding20"
corner = "typ_1p20V_25C"
cell = "sg13g2_buf_8"
pin = "X"
related = "A"
timing_type = "combinational"
when = ""
edge = "rise"
slew = 0.135
net = "ladder_2mm"
receiver = "sg13g2_inv_1"
receiver_pin = "A"

[[rc]]
name = "typ_1p20V_25C/sg13g2_buf_8/A->X/rise/ladder_2mm_400ff/finding20"
corner = "typ_1p20V_25C"
cell = "sg13g2_buf_8"
pin = "X"
related = "A"
timing_type = "combinational"
when = ""
edge = "rise"
slew = 0.135
net = "ladder_2mm_400ff"
receiver = "sg13g2_inv_1"
receiver_pin = "A"
