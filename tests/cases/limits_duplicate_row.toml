# The locked limits with the sdd11_max row renamed sdd21_min, so that two rows share a name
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
name = "slow_cold"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = -40
params = {vdd_lv = 1.2}

[[corner]]
name = "slow_hot"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = 125
params = {vdd_lv = 1.2}

[[corner]]
name = "fast_cold"
process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
vdd = 3.3
temp = -40
params = {vdd_lv = 1.2}

[[corner]]
name = "fast_hot"
process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
vdd = 3.3
temp = 125
params = {vdd_lv = 1.2}

# Binding rows

[[spec]]
name = "sdd21_min"
figure = "sp.sdd21_min_db"
min = 18
unit = "dB"
about = "least Sdd21 from 1 to 10 GHz, 100 ohm differential ports"

[[spec]]
name = "sdd21_flatness"
figure = "sp.sdd21_ripple_db"
max = 1.5
unit = "dB"
about = "half of (largest minus least) Sdd21 from 1 to 10 GHz, the +/- figure"

[[spec]]
name = "sdd21_min"
figure = "sp.sdd11_max_db"
max = -10
unit = "dB"
about = "largest Sdd11 from 1 to 10 GHz"

[[spec]]
name = "sdd22_max"
figure = "sp.sdd22_max_db"
max = -10
unit = "dB"
about = "largest Sdd22 from 1 to 10 GHz"

[[spec]]
name = "nf_5ghz"
figure = "noise.nf_5ghz_db"
max = 5
unit = "dB"
about = "differential noise figure at 5 GHz from a 100 ohm source"

[[spec]]
name = "offset_calibrated"
figure = "cal.offset_out_mv"
max = 3
unit = "mV"
samples = 40
corners = ["typical", "typical_cold", "typical_hot", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
about = "magnitude of the differential output offset after the calibration has finished, inputs terminated in the 100 ohm differential source at the block's own common mode, every sample"

[[spec]]
name = "supply_current"
figure = "dc.idd_ma"
max = 30
unit = "mA"
about = "current drawn from the 3.3 V supply"

[[spec]]
name = "vce_max"
figure = "dc.vce_max_v"
max = 1.4
unit = "V"
about = "largest collector-emitter voltage of any npn13G2 in the block"

# Acceptance of the sizing tool and the views, on the reference block

[[spec]]
name = "sizer_gain_error"
figure = "sizer.gain_error_db"
max = 1.5
unit = "dB"
corners = ["typical"]
reason = "the tool predicts the block at its typical corner"
about = "largest |predicted - simulated| Sdd21 from 1 to 10 GHz"

[[spec]]
name = "sizer_sdd11_error"
figure = "sizer.sdd11_error_db"
max = 1.5
unit = "dB"
corners = ["typical"]
reason = "the tool predicts the block at its typical corner"
about = "largest |predicted - simulated| Sdd11 from 1 to 10 GHz"

[[spec]]
name = "sizer_nf_error"
figure = "sizer.nf_error_db"
max = 1.5
unit = "dB"
corners = ["typical"]
reason = "the tool predicts the block at its typical corner"
about = "|predicted - simulated| noise figure at 5 GHz"

[[spec]]
name = "skrf_agreement"
figure = "skrf.sdd_error_db"
max = 0.05
unit = "dB"
about = "largest difference of Sdd21, Sdd11 and Sdd22 between ngspice .sp and the scikit-rf recomputation from terminated .ac runs, 1 to 10 GHz"

[[spec]]
name = "model_gain_error"
figure = "va.gain_error_db"
max = 1.0
unit = "dB"
corners = ["typical"]
reason = "the behavioural model is fitted at the typical corner"
about = "largest |Verilog-A model - extracted netlist| Sdd21 from 1 to 10 GHz"

# Stretch rows

[[spec]]
name = "offset_untrimmed_sigma"
figure = "offset.offset_in_mv"
max = 2
unit = "mV"
samples = 40
statistic = "sigma"
stretch = true
about = "output offset before calibration divided by the DC gain, inputs terminated as for offset_calibrated, sigma over the samples"

[[spec]]
name = "phase_imbalance_10ghz"
figure = "sp.phase_imbalance_deg"
max = 3
unit = "deg"
stretch = true
about = "departure from 180 degrees between the two outputs at 10 GHz under differential drive"

[[spec]]
name = "input_p1db"
figure = "p1db.ip1db_dbm"
min = -15
unit = "dBm"
stretch = true
about = "input 1 dB compression point at 5 GHz, 100 ohm differential"

[[spec]]
name = "area"
figure = "darlington_amp.area_um2"
max = 120000
unit = "um2"
stretch = true
about = "layout area of the block"
