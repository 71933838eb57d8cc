kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "peaking"
figure = "trim.peaking_db"
max = 0.5
unit = "dB"
about = "Passband peaking"

[[spec]]
name = "peaking_stretch"
figure = "trim.peaking_db"
max = 0.2
unit = "dB"
about = "Passband peaking"
stretch = true

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 4
unit = "mW"
about = "Supply power, idle"

[[spec]]
name = "model_agreement"
figure = "model.cutoff_agreement_pct"
min = -3
max = 3
unit = "%"
about = "Model cutoff against the transistors"
