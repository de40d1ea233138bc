# a tiny second configuration for tests/test_datasheet.py
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "core_loop"
deck = "benches/core_loop.sp"

[[spec]]
name = "cpm"
figure = "core_loop.pm_deg"
min = 50
unit = "deg"
at = {vcm = 0.9}
about = "Core phase margin"
