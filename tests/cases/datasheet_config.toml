include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "f0_drift_stretch"
figure = "trim.drift_pct"
about = "f0 drift, stretch"
max = 8
unit = "%"
stretch = true
