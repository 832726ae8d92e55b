# Trim table test configuration
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "ac_1m"
deck = "benches/ac.sp"

[[spec]]
name = "f0"
figure = "ac.f0_khz"
min = 330
max = 760
unit = "kHz"

[[spec]]
name = "f0_1m"
figure = "ac_1m.f0_khz"
min = 660
max = 1520
unit = "kHz"
at = {range = 1}

[[bench]]
name = "trim"
command = "python3 benches/scripts/trim_bench.py"
cell = ["ortaf_bias"]

[[spec]]
name = "trim_code"
figure = "trim.code"
stretch = true

[[spec]]
name = "trim_f0_err"
figure = "trim.f0_err_pct"
min = -3
max = 3
unit = "%"
