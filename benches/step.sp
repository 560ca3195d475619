* 64-LSB step about mid-scale, codes 2016 and 2080, both spans and the calibration state

vsup vdd 0 {vdd}
vref_src vref_s 0 0.5
rref vref_s vref 0.1
vrefn vrefn 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p

* code bits, 1 ns edges
* 1.0 V span up to 9 us, 0.5 V span up to 20 us, then 1.0 V span with calen and az high
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}
vb6 b6 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 24u {vdd} 24.001u 0 28u 0 28.001u {vdd})
vb7 b7 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 24u {vdd} 24.001u 0 28u 0 28.001u {vdd})
vb8 b8 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 24u {vdd} 24.001u 0 28u 0 28.001u {vdd})
vb9 b9 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 24u {vdd} 24.001u 0 28u 0 28.001u {vdd})
vb10 b10 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 24u {vdd} 24.001u 0 28u 0 28.001u {vdd})
vb11 b11 0 pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0)
vbt bt 0 0
vgain gain_s 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 20u 0 20.001u {vdd})
rgain gain_s gain2 200
vcalen calen_s 0 pwl(0 0 20u 0 20.001u {vdd})
rcalen calen_s calen 200
vaz az_s 0 pwl(0 0 20u 0 20.001u {vdd})
raz az_s az 200
vfast fast_s 0 0
rfast fast_s fast 200
vblank blank_s 0 0
rblank blank_s blank 200
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 200

xd0 b0 h0 l0 vdd 0 farspan_driver
xd1 b1 h1 l1 vdd 0 farspan_driver
xd2 b2 h2 l2 vdd 0 farspan_driver
xd3 b3 h3 l3 vdd 0 farspan_driver
xd4 b4 h4 l4 vdd 0 farspan_driver
xd5 b5 h5 l5 vdd 0 farspan_driver
xd6 b6 h6 l6 vdd 0 farspan_driver
xd7 b7 h7 l7 vdd 0 farspan_driver
xd8 b8 h8 l8 vdd 0 farspan_driver
xd9 b9 h9 l9 vdd 0 farspan_driver
xd10 b10 h10 l10 vdd 0 farspan_driver
xd11 b11 h11 l11 vdd 0 farspan_driver
xdt bt ht lt vdd 0 farspan_driver
xladder lout n8 n9 n10 vref vrefn 0 h0 l0 h1 l1 h2 l2 h3 l3 h4 l4 h5 l5 h6 l6 h7 l7 h8 l8 h9 l9 h10 l10 h11 l11 ht lt farspan_ladder

xbias ibias vref ibuf icmp itr8 itr9 itr10 itr11 rt rt vdd 0 farspan_bias
xbuffer lout inm vout ibuf vdd 0 farspan_buffer
xfeedback vout inm gain2 vdd 0 farspan_feedback
rload vout 0 20k
cload vout 0 10p
xcmp vout az fast blank strobe calen dec icmp d1p d1p d1n d1n d2p d2p d2n d2n d3p d3p d3n d3n vdd 0
+ farspan_comparator
cdec dec 0 5f

.control
set num_threads=1
save v(vout) v(b11) v(gain2) v(calen)
tran 2n 32u 0 5n
set wr_singlescale wr_vecnames
wrdata step_wave.txt v(vout) v(b11) v(gain2) v(calen)

* settling: last time outside 1 LSB of the value 3.9 us after each code edge
meas tran up1_final find v(vout) at=4.9u
meas tran down1_final find v(vout) at=8.9u
meas tran up2_final find v(vout) at=15.9u
meas tran down2_final find v(vout) at=19.9u
meas tran up3_final find v(vout) at=27.9u
meas tran down3_final find v(vout) at=31.9u
let out_1 = (time ge 1u) * (time le 4.9u) * (abs(v(vout) - up1_final) gt 244.14u) * time
let out_2 = (time ge 5u) * (time le 8.9u) * (abs(v(vout) - down1_final) gt 244.14u) * time
let out_3 = (time ge 12u) * (time le 15.9u) * (abs(v(vout) - up2_final) gt 122.07u) * time
let out_4 = (time ge 16u) * (time le 19.9u) * (abs(v(vout) - down2_final) gt 122.07u) * time
let out_5 = (time ge 24u) * (time le 27.9u) * (abs(v(vout) - up3_final) gt 244.14u) * time
let out_6 = (time ge 28u) * (time le 31.9u) * (abs(v(vout) - down3_final) gt 244.14u) * time
let up_1v0 = (vecmax(out_1) - 1u) * 1e6
let down_1v0 = (vecmax(out_2) - 5u) * 1e6
let up_0v5 = (vecmax(out_3) - 12u) * 1e6
let down_0v5 = (vecmax(out_4) - 16u) * 1e6
let up_cal = (vecmax(out_5) - 24u) * 1e6
let down_cal = (vecmax(out_6) - 28u) * 1e6
let step_1v0_mv = (up1_final - down1_final) * 1e3
let step_0v5_mv = (up2_final - down2_final) * 1e3
let step_cal_mv = (up3_final - down3_final) * 1e3
let settle_1v0_us = max(up_1v0, down_1v0)
let settle_0v5_us = max(up_0v5, down_0v5)
let settle_cal_us = max(up_cal, down_cal)
echo "step_1v0_mv = $&step_1v0_mv"
echo "step_0v5_mv = $&step_0v5_mv"
echo "step_cal_mv = $&step_cal_mv"
echo "settle_1v0_up_us = $&up_1v0"
echo "settle_1v0_down_us = $&down_1v0"
echo "settle_0v5_up_us = $&up_0v5"
echo "settle_0v5_down_us = $&down_0v5"
echo "settle_1v0_us = $&settle_1v0_us"
echo "settle_cal_up_us = $&up_cal"
echo "settle_cal_down_us = $&down_cal"
echo "settle_0v5_us = $&settle_0v5_us"
echo "settle_cal_us = $&settle_cal_us"
.endc

.end
