# Playback cases besides the draw of tests/cases/playback.toml: the cases that draws with other seeds
# (`worstarc playback --draw --seed S`, with 20261223, 20261229 and 20261231) found to miss or to stop
# the run, and the RC cases that a design review finding names. The seed below is that of the first
# draw. The cases lie off the grids of the libraries that they were drawn on, and the playback fails on
# them once a grid comes near.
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

# The case of design review finding 47, drawn with seed 20261231 on a net that the project did not
# hold then: the Ceff iteration cycled between about 219 and 223 fF and ended the whole run

[[rc]]
name = "typ_1p20V_25C/sg13g2_einvn_2/A->Z/fall/metal2_narrow_3mm"
corner = "typ_1p20V_25C"
cell = "sg13g2_einvn_2"
pin = "Z"
related = "A"
timing_type = "combinational"
when = ""
edge = "fall"
slew = 1.0651126
net = "metal2_narrow_3mm"
receiver = "sg13g2_inv_1"
receiver_pin = "A"

# Two cases of the draw with seed 20261229 on the libraries of 433a996 that read past the bound:
# xnor2_1 A->Y rising, CCS slew 119.8 ps against the NLDM lookup's 128.5 ps (1.34), and buf_8 A->X
# falling into 1 mm of Metal1 to five receivers, driver-pin slew 35.66 ps against ngspice's
# 38.11 ps (1.23)

[[case]]
name = "typ_1p20V_25C/sg13g2_xnor2_1/A->Y/rise/seed20261229"
corner = "typ_1p20V_25C"
cell = "sg13g2_xnor2_1"
pin = "Y"
related = "A"
timing_type = "combinational"
when = ""
edge = "rise"
slew = 1.9631
load = 0.0074707

[[rc]]
name = "typ_1p20V_25C/sg13g2_buf_8/A->X/fall/fanout_m1_1mm"
corner = "typ_1p20V_25C"
cell = "sg13g2_buf_8"
pin = "X"
related = "A"
timing_type = "combinational"
when = ""
edge = "fall"
slew = 0.0292199
net = "fanout_m1_1mm"
receiver = "sg13g2_inv_1"
receiver_pin = "A"

# Three cases of the draw with seed 20261227 on the libraries of cacd88f: xnor2_1 B->Y rising in the
# group without when, CCS slew 122.5 ps against the NLDM lookup's 113.0 ps (1.69); buf_8 A->X
# falling into ladder_2mm_400ff, driver-pin slew 60.8 ps against ngspice's 64.1 ps (1.02); and
# xnor2_1 B->Y when A falling into the lumped counterpart of a pi net, whose playback never switched

[[case]]
name = "typ_1p20V_25C/sg13g2_xnor2_1/B->Y/rise/seed20261227"
corner = "typ_1p20V_25C"
cell = "sg13g2_xnor2_1"
pin = "Y"
related = "B"
timing_type = "combinational"
when = ""
edge = "rise"
slew = 1.486
load = 0.00224

[[rc]]
name = "typ_1p20V_25C/sg13g2_buf_8/A->X/fall/ladder_2mm_400ff/seed20261227"
corner = "typ_1p20V_25C"
cell = "sg13g2_buf_8"
pin = "X"
related = "A"
timing_type = "combinational"
when = ""
edge = "fall"
slew = 0.1081
net = "ladder_2mm_400ff"
receiver = "sg13g2_inv_1"
receiver_pin = "A"

[[case]]
name = "slow_1p08V_125C/sg13g2_xnor2_1/B->Y@A/fall/seed20261227"
corner = "slow_1p08V_125C"
cell = "sg13g2_xnor2_1"
pin = "Y"
related = "B"
timing_type = "combinational"
when = "A"
edge = "fall"
slew = 0.4043
load = 0.08356
