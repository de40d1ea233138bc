# Test case for measure/mismatch.py (own case, written for the tests; the figures in records/
# are set by hand): two corners, a gm sample row, two slew sample rows and a stretch row.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.71
temp = -40

[[spec]]
name = "gm_ratio_mismatch"
figure = "gm.ratio"
max = 1.6
samples = 10

[[spec]]
name = "gm_flat_mid"
figure = "gm.ratio_mid"
max = 1.12
stretch = true

[[spec]]
name = "latch_recovery_mismatch"
figure = "slew.idd_rec_err_pct"
max = 10
unit = "%"
samples = 10
corners = ["sf_cold"]

[[spec]]
name = "branch_min_mismatch"
figure = "slew.ibranch_min_pct"
min = 25
unit = "%"
samples = 10
corners = ["sf_cold"]
