[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "ctle_eye_width"
figure = "eye.width_ui"
min = 0.40
unit = "UI"

[[spec]]
name = "slicer_offset"
figure = "slicer.offset_trimmed_mv"
max = 12
unit = "mV"
samples = 16

[[spec]]
name = "demux_bit_errors"
figure = "demux.bit_errors"
max = 0

[[spec]]
name = "ring_600"
figure = "ring.f_max_mhz"
min = 600
unit = "MHz"
stretch = true
