# a tiny locked part for tests/test_datasheet.py: three corners, four rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "bw"
figure = "ac.f3db_mhz"
min = 5
unit = "MHz"
at = {vcm = [0.2, 0.9]}
about = "Bandwidth at two common modes"

[[spec]]
name = "gmr"
figure = "gm.ratio"
max = 1.6
unit = ""
about = "gm ratio"

[[spec]]
name = "gmr_mm"
figure = "gm.ratio"
max = 1.6
unit = ""
samples = 3
about = "gm ratio in three samples"

[[spec]]
name = "off"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 3
statistic = "3sigma"
stretch = true
about = "Offset, three sigma"
