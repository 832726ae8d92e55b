# Table test limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vccd = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"
params = {vccd = 1.6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "low"
cap = "low"
params = {vccd = 1.95}

[[spec]]
name = "gain"
figure = "tb.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "freq"
figure = "ac.f0_khz"
min = 330
max = 760
unit = "kHz"
about = "-3 dB corner"

[[spec]]
name = "leak"
figure = "supply.leak_ua"
max = 2
unit = "uA"

[[spec]]
name = "spread"
figure = "offset.vos_mv"
max = 4
unit = "mV"
samples = 3
statistic = "sigma"
corners = ["tt"]
