* 64-LSB step about mid-scale, codes 2016 and 2080, both spans and the calibration state
.include ../spice/farspan_core.spice

* the core as the whole bench has it, with its sources behind their real impedances
vsup vdd 0 {vdd}
vref_source vref_ideal 0 0.5
rref_source vref_ideal vref 0.1
rrefn_return vrefn 0 0.1
ibias_source 0 ibias 10u
rbias_source ibias 0 10meg
cbias_source ibias 0 1p

* code bits and controls behind 200 ohm with 1 ns edges: the 1.0 V span up to 17 us, the 0.5 V
* span up to 36 us, then the 1.0 V span in the calibration state, stepped once the comparator's
* input filter has charged (18 us, nine of its time constants)
vb0 b0_s 0 0
rb0 b0_s b0 200
vb1 b1_s 0 0
rb1 b1_s b1 200
vb2 b2_s 0 0
rb2 b2_s b2 200
vb3 b3_s 0 0
rb3 b3_s b3 200
vb4 b4_s 0 0
rb4 b4_s b4 200
vb5 b5_s 0 {vdd}
rb5 b5_s b5 200
vb6 b6_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd} 54u {vdd} 54.001u 0 62u 0 62.001u {vdd})
rb6 b6_s b6 200
vb7 b7_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd} 54u {vdd} 54.001u 0 62u 0 62.001u {vdd})
rb7 b7_s b7 200
vb8 b8_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd} 54u {vdd} 54.001u 0 62u 0 62.001u {vdd})
rb8 b8_s b8 200
vb9 b9_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd} 54u {vdd} 54.001u 0 62u 0 62.001u {vdd})
rb9 b9_s b9 200
vb10 b10_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd} 54u {vdd} 54.001u 0 62u 0 62.001u {vdd})
rb10 b10_s b10 200
vb11 b11_s 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0 20u 0 20.001u {vdd} 28u {vdd} 28.001u 0 54u 0 54.001u {vdd} 62u {vdd} 62.001u 0)
rb11 b11_s b11 200
vbt bt_s 0 0
rbt bt_s bt 200
vgain gain_s 0 pwl(0 {vdd} 17u {vdd} 17.001u 0 36u 0 36.001u {vdd})
rgain gain_s gain2 200
vcalen calen_s 0 pwl(0 0 36u 0 36.001u {vdd})
rcalen calen_s calen 200
vaz az_s 0 pwl(0 0 36u 0 36.001u {vdd})
raz az_s az 200
rfast 0 fast 200
rblank 0 blank 200
rstrobe 0 strobe 200
rclk 0 clk 200
rt8_1 0 t8_1 200
rt8_2 0 t8_2 200
rt8_4 0 t8_4 200
rt8_8 0 t8_8 200
rt8_16 0 t8_16 200
rt8_h 0 t8_h 200
rt9_1 0 t9_1 200
rt9_2 0 t9_2 200
rt9_4 0 t9_4 200
rt9_8 0 t9_8 200
rt9_16 0 t9_16 200
rt9_h 0 t9_h 200
rt10_1 0 t10_1 200
rt10_2 0 t10_2 200
rt10_4 0 t10_4 200
rt10_8 0 t10_8 200
rt10_16 0 t10_16 200
rt10_h 0 t10_h 200
rt11_1 0 t11_1 200
rt11_2 0 t11_2 200
rt11_4 0 t11_4 200
rt11_8 0 t11_8 200
rt11_16 0 t11_16 200
rt11_h 0 t11_h 200

xcore vdd 0 vref vrefn ibias vout clk clki b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 bt
+ t8_1 t8_2 t8_4 t8_8 t8_16 t8_h t9_1 t9_2 t9_4 t9_8 t9_16 t9_h t10_1 t10_2 t10_4 t10_8 t10_16 t10_h
+ t11_1 t11_2 t11_4 t11_8 t11_16 t11_h az fast blank strobe calen gain2 dec farspan_core

rload vout 0 20k
cload vout 0 10p

.control
set num_threads=1
save v(vout) v(b11) v(gain2) v(calen)
tran 2n 70u 0 5n
set wr_singlescale wr_vecnames
wrdata step_wave.txt v(vout) v(b11) v(gain2) v(calen)

* Each code is held 8 us, about twenty settling times. Its final value is the mean of the last
* microsecond of the hold, and the drift between the two microseconds before it shows that the
* output has stopped moving.
let edges = vector(6)
compose edges values 1u 9u 20u 28u 54u 62u
compose lsbs values 244.14u 244.14u 122.07u 122.07u 244.14u 244.14u
let finals = vector(6)
let settle = vector(6)
let drift = vector(6)
let n = 0
while n < 6
  let edge = edges[n]
  let stop = edge + 8u
  let start = stop - 1u
  meas tran final avg v(vout) from=$&start to=$&stop
  let early_stop = start - 1u
  let early_start = early_stop - 1u
  meas tran early avg v(vout) from=$&early_start to=$&early_stop
  let finals[n] = final
  let drift[n] = abs(final - early) / lsbs[n]
  let outside = (time ge edge) * (time le stop) * (abs(v(vout) - final) gt lsbs[n]) * time
  let settle[n] = (vecmax(outside) - edge) * 1e6
  let n = n + 1
end
let step_1v0_mv = (finals[0] - finals[1]) * 1e3
let step_0v5_mv = (finals[2] - finals[3]) * 1e3
let step_cal_mv = (finals[4] - finals[5]) * 1e3
let up_1v0 = settle[0]
let down_1v0 = settle[1]
let up_0v5 = settle[2]
let down_0v5 = settle[3]
let up_cal = settle[4]
let down_cal = settle[5]
let settle_1v0_us = max(up_1v0, down_1v0)
let settle_0v5_us = max(up_0v5, down_0v5)
let settle_cal_us = max(up_cal, down_cal)
let final_drift_lsb = vecmax(drift)
echo "step_1v0_mv = $&step_1v0_mv"
echo "step_0v5_mv = $&step_0v5_mv"
echo "step_cal_mv = $&step_cal_mv"
echo "settle_1v0_up_us = $&up_1v0"
echo "settle_1v0_down_us = $&down_1v0"
echo "settle_0v5_up_us = $&up_0v5"
echo "settle_0v5_down_us = $&down_0v5"
echo "settle_cal_up_us = $&up_cal"
echo "settle_cal_down_us = $&down_cal"
echo "settle_1v0_us = $&settle_1v0_us"
echo "settle_0v5_us = $&settle_0v5_us"
echo "settle_cal_us = $&settle_cal_us"
echo "final_drift_lsb = $&final_drift_lsb"
.endc

.end
