kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "function"
about = "INL after calibration at sampled codes, transistors, with mismatch"
figure = "whole.inl_pts_lsb"
min = -1.0
max = 1.0
unit = "LSB"
samples = 2

[[spec]]
name = "noise"
about = "Output noise 10 Hz to 100 kHz at mid-scale"
figure = "noise.vout_uvrms"
max = 50
unit = "uV"

[[spec]]
name = "inl_model"
about = "INL after calibration, model, 200 draws"
figure = "model.inl_lsb"
min = -1.0
max = 1.0
unit = "LSB"
samples = 5

[[spec]]
name = "offset"
about = "Output offset, untrimmed"
figure = "whole.offset_mv"
unit = "mV"
samples = 2
stretch = true

[[spec]]
name = "gain_error"
about = "Gain error, untrimmed"
figure = "whole.gain_error_pct"
unit = "%"
samples = 2
stretch = true

[[spec]]
name = "ladder_area"
about = "Area of the drawn ladder and switches"
figure = "farspan_ladder.area_um2"
unit = "um2"
stretch = true
