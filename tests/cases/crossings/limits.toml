# Test case for measure/crossings.py and measure/signoff_record.py: an included file with one
# corner and two rows (own case, written for the tests; the figures in records/ are set by hand).
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "mux_ron"
figure = "mux.ron_max_ohm"
max = 1500
unit = "ohm"

[[spec]]
name = "gm_ratio"
figure = "gm.ratio"
max = 1.6
unit = ""
