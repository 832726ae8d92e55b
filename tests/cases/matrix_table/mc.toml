# Table test mismatch rows
include = "tests/cases/matrix_table/matrix.toml"

[[spec]]
name = "gain_mc"
figure = "tb.gain_db"
min = 10
unit = "dB"
samples = 3

[[spec]]
name = "leak_mc"
figure = "supply.leak_ua"
max = 2
unit = "uA"
samples = 3

[[spec]]
name = "freq_mc"
figure = "ac.f0_khz"
min = 330
max = 760
unit = "kHz"
samples = 3

[[spec]]
name = "qual_mc"
figure = "ac.q"
samples = 3
stretch = true
