# a tiny configuration for tests/test_datasheet.py
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "gm"
deck = "benches/gm.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "slew"
deck = "benches/slew.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[spec]]
name = "nm"
figure = "model.bw_err_pct"
max = 15
unit = "%"
about = "A row whose bench is not built"

[[spec]]
name = "gmt"
figure = "gm.gm_mid_us"
min = 100
unit = "uS"
corners = ["tt"]
reason = "a row at one corner"
about = "gm at mid-rail, typical"
