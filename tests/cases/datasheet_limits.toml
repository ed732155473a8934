kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "f0_trimmed"
figure = "trim.f0_mhz"
about = "f0 after trim"
min = 1.536
max = 1.664
unit = "MHz"

[[spec]]
name = "idd_sleep"
figure = "supply.sleep_ua"
about = "Supply current in power-down"
max = 2
unit = "uA"

[[spec]]
name = "model_f0"
figure = "trim.model_error_pct"
about = "Model f0 against the transistors"
max = 2
unit = "%"
