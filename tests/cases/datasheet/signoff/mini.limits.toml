kind = "models"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "settling"
figure = "settle.error_mv"
max = 0.8
unit = "mV"
about = "Settling error"

[[spec]]
name = "gain"
figure = "ota.gain_db"
min = 66.0
unit = "dB"
about = "OTA gain"

[[spec]]
name = "offset"
figure = "settle.offset_mv"
min = -2.0
max = 2.0
unit = "mV"
about = "Offset"

[[spec]]
name = "model_settling"
figure = "model.settle_diff_pct"
max = 15.0
unit = "%"
about = "Model against transistors"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
unit = "dB"
stretch = true
about = "SNDR, reported"
