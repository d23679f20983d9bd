# Specification of the darlington_amp reference block: a fully differential,
# DC-coupled Darlington feedback amplifier with its offset trim, on IHP SG13G2.
# Every binding row holds after extraction at every corner below.
kind = "analog"
kit = "ihp-sg13g2"

# Corners
# Typical, and the extreme sections of cornerHBT, cornerRES and cornerCAP,
# each at -40 and 125 C. MOS devices follow the same direction (ss with wcs,
# ff with bcs). vdd_lv feeds the 1.2 V comparator and logic, if the block has them.

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = {vdd_lv = 1.2}

[[corner]]
name = "typical_cold"
process = "tt"
vdd = 3.3
temp = -40
params = {vdd_lv = 1.2}

[[corner]]
name = "typical_hot"
process = "tt"
vdd = 3.3
temp = 125
params = {vdd_lv = 1.2}

[[corner]]
name = "slow_c