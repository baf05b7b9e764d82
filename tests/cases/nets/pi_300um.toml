# 300 um of minimum-width Metal2 as a single pi section
#
# 300 um at 0.515 ohm/um and 0.093 fF/um, split evenly between the ends.
kind = "pi"
near_ff = 13.95
ohm = 154.5
far_ff = 13.95
