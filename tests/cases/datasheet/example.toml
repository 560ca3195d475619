include = "example.limits.toml"

[[spec]]
name = "pm_cal"
about = "Buffer phase margin, calibration state"
figure = "loop.pm_cal_deg"
min = 55
unit = "deg"

[[spec]]
name = "yield"
about = "MSB transitions within 0.5 LSB, model"
figure = "model.dnl_msb_ok"
min = 0.99
unit = "count"
samples = 4
statistic = "mean"

[[spec]]
name = "decision_noise"
about = "Decision noise, a .noise estimate"
figure = "comparator.decision_noise_uv"
max = 24
unit = "uV"
