# Trimmed limits of the datasheet cases

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vdd5 = 5.0}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 85
params = {vdd5 = 4.5}

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.98
temp = -40
params = {vdd5 = 5.5}

[[corner]]
name = "sf_cold_split"
process = "sf"
vdd = 1.62
temp = -40
params = {vdd5 = 5.5}

[[corner]]
name = "fs_cold_low"
process = "fs"
vdd = 1.62
temp = -40
params = {vdd5 = 4.5}

[[spec]]
name = "dnl_max"
figure = "dnl.dnl_max"
max = 0.5
unit = "LSB"
about = "largest DNL over all 64 codes"

[[spec]]
name = "dnl_min"
figure = "dnl.dnl_min"
min = -0.5
unit = "LSB"
about = "smallest DNL over all 64 codes"

[[spec]]
name = "dnl_max_mc"
figure = "dnl.dnl_max"
max = 0.5
unit = "LSB"
about = "largest DNL, mismatch samples"
samples = 2

[[spec]]
name = "charge_mismatch_mc"
figure = "charge.mismatch_pct"
max = 1.0
unit = "%"
about = "charge mismatch, mismatch samples"
samples = 2

[[spec]]
name = "supply_step"
figure = "supply.step_dev_lsb"
max = 0.5
unit = "LSB"
about = "unfiltered output current deviation under 100 mV steps"

[[spec]]
name = "inl_max_mc"
figure = "dnl.inl_max"
max = 0.5
unit = "LSB"
about = "largest INL, mismatch samples"
samples = 2
stretch = true

[[spec]]
name = "area"
figure = "stim_channel.area_um2"
max = 100000
unit = "um2"
about = "channel bounding box"
stretch = true
