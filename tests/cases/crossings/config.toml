# Test case: a configuration that includes limits.toml (paths from tests/cases/crossings) and
# adds a stretch row and two crossings.
include = "limits.toml"

[[spec]]
name = "gm_flat_mid"
figure = "gm.ratio_mid"
max = 1.12
unit = ""
stretch = true

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gm_ratio_tt"
figure = "gm.ratio"
max = 1.3
unit = ""
corners = ["tt"]
reason = "a tighter bar that the test case holds at typical only"
