include = "signoff/filter.limits.toml"

[library]
cells = ["sapt_bias"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "sapt_ota_13"
schematic = "spice/sapt_ota.spice"
layout = "build/layout/sapt_ota_13.gds"

[[cell]]
name = "sapt_cmfb_13"
schematic = "spice/sapt_cmfb.spice"

[[bench]]
name = "trim"
command = "python3 benches/filter_bench.py trim"
cell = ["sapt_bias", "sapt_cmfb_13"]

[[bench]]
name = "power"
deck = "benches/power.sp"
