| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL after calibration at sampled codes, transistors, with mismatch | at least -1, at most 1 | 0.342 | LSB | ff_hot sample 2 | -0.227 | 0.342 | met on the schematic |
| Output noise 10 Hz to 100 kHz at mid-scale | at most 50 | 14.7 | uV | ff_hot | 11.6 | 14.7 | met on the schematic |
| INL after calibration, model, 200 draws | at least -1, at most 1 | 0.64 | LSB | tt sample 4 | -0.52 | 0.64 | met on the schematic |
| Output offset, untrimmed | no limit | 3.1 | mV | tt sample 1 | 3.1 | 4.4 | measured on the schematic (stretch) |
| Buffer phase margin, calibration state | at least 55 | 66.3 | deg | ff_hot | 66.3 | 79.2 | met on the schematic |
| MSB transitions within 0.5 LSB, model | at least 0.99 | 0.75 | count | tt, mean of 4 samples | 0.75 | 0.75 | missed on the schematic |
| Decision noise, a .noise estimate | at most 24 | 25.6 | uV | ff_hot | 17.6 | 25.6 | missed on the schematic |
| Gain error, untrimmed | no limit | -0.147 | % | tt sample 1 | -0.147 | 0.05 | measured on the schematic (stretch) |
| Area of the drawn ladder and switches | no limit | 1.6376e+05 | um2 | the bounding box of farspan_ladder | 1.6376e+05 | 1.6376e+05 | measured (stretch) |
