# Made-up limits for the datasheet generator's cases: two corners, one row of each kind
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_125"
process = "ss"
vdd = 3.3
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "quiescent_current"
figure = "op.iq_ua"
max = 8
unit = "uA"
about = "total supply current"

[[spec]]
name = "input_offset"
figure = "offset.vos_mv"
min = -12
max = 12
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt_27", "ss_125"]
about = "input offset, mean plus and minus three sigma over 3 samples"

[[spec]]
name = "noise_1k"
figure = "noise.vn_nv"
stretch = true
unit = "nV/rtHz"
about = "input noise at 1 kHz"

[[spec]]
name = "area"
figure = "miller_opamp.area_um2"
stretch = true
unit = "um2"
about = "bounding box of the layout"
