include = "signoff/mini.limits.toml"

[library]
cells = ["blocka", "blockb"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "core"
schematic = "spice/core.spice"
layout = "build/gds/core.gds"

[[bench]]
name = "top"
deck = "benches/top.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"
cell = "blocka"
