# 200 um of minimum-width Metal2
#
# Metal2 figures come from the kit technology LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef):
# RPERSQ 0.103 ohm over WIDTH 0.20 um gives 0.515 ohm/um, and
# CPERSQDIST 1.81e-5 pF/um2 times 0.20 um plus two edges of EDGECAPACITANCE
# 4.47e-5 pF/um gives 0.093 fF/um.
kind = "ladder"
length_um = 200.0
segments = 4
ohm_per_um = 0.515
ff_per_um = 0.093
