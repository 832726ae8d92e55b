# Input common-mode and margin table test configuration
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "f0"
figure = "ac.f0_khz"
min = 330
max = 760
unit = "kHz"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = -0.3
max = 0.3
unit = "dB"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "cmfb_margin"
figure = "cmfb.pm_deg"
min = 45
unit = "deg"
