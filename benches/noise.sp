* output noise at mid-scale, code 2048, 1.0 V span, normal operation and calibration
.include ../spice/farspan_core.spice

* the core as the whole bench has it, with its sources behind their real impedances
vsup vdd 0 {vdd}
vref_source vref_ideal 0 dc 0.5 ac 1
rref_source vref_ideal vref 0.1
rrefn_return vrefn 0 0.1
ibias_source 0 ibias 10u
rbias_source ibias 0 10meg
cbias_source ibias 0 1p

* code 2048 and the controls behind 200 ohm
rb0 0 b0 200
rb1 0 b1 200
rb2 0 b2 200
rb3 0 b3 200
rb4 0 b4 200
rb5 0 b5 200
rb6 0 b6 200
rb7 0 b7 200
rb8 0 b8 200
rb9 0 b9 200
rb10 0 b10 200
vb11 b11_s 0 {vdd}
rb11 b11_s b11 200
rbt 0 bt 200
vgain gain_s 0 {vdd}
rgain gain_s gain2 200
vcalen calen_s 0 0
rcalen calen_s calen 200
vaz az_s 0 0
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
op
let vout_mid_v = v(vout)
echo "vout_mid_v = $&vout_mid_v"
setplot const
let high = op1.v(vdd)

* normal operation, calen low
noise v(vout) vref_source dec 20 10 100k
let vout_uvrms = onoise_total * 1e6
echo "vout_uvrms = $&vout_uvrms"

* spectra for the datasheet, in the run's folder
set wr_singlescale wr_vecnames
setplot previous
wrdata noise_normal.txt onoise_spectrum

* calibration, calen and az high: density at 1 khz and white density from 100 khz to 1 mhz
alter vcalen dc = $&high
alter vaz dc = $&high
noise v(vout) vref_source dec 20 1k 1meg
setplot previous
wrdata noise_calibration.txt onoise_spectrum
let f = frequency
let density = onoise_spectrum
let vout_1k_nv = density[0] * 1e9
let power = 0
let band = 0
let k = 1
while k < length(f)
  if f[k - 1] ge 99.99k
    let df = f[k] - f[k - 1]
    let power = power + 0.5 * (density[k]^2 + density[k - 1]^2) * df
    let band = band + df
  end
  let k = k + 1
end
let vout_white_nv = sqrt(power / band) * 1e9
echo "vout_1k_nv = $&vout_1k_nv"
echo "vout_white_nv = $&vout_white_nv"
.endc

.end
