kind = "analog"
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

[library]
cells = ["blocka", "blockb"]
schematic = "spice/{cell}.spice"
layout = ""

[[cell]]
name = "core"
schematic = "spice/core.spice"
layout = ""

[[cell]]
name = "macro"
schematic = "spice/macro_top.spice"
layout = "build/gds/macro.gds"
lef = ["lef/macro.lef"]

[[bench]]
name = "pins"
deck = "benches/pins.sp"

[[bench]]
name = "pd"
deck = "benches/pd.sp"

[[spec]]
name = "macro_pd_current"
figure = "pd.current_ua"
max = 2.0
unit = "uA"
corners = ["ss_m40"]
reason = "a row at one corner"
about = "Power-down current of the macro"

[[spec]]
name = "pin_cap_inp"
figure = "pins.inp_ff"
unit = "fF"
stretch = true
about = "INP capacitance, reported"
