* output noise at mid-scale, code 2048, 1.0 V span, normal operation and calibration

vsup vdd 0 {vdd}
vref_src vref_s 0 dc 0.5 ac 1
rref vref_s vref 0.1
vrefn vrefn 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p

* code 2048
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vb9 b9 0 0
vb10 b10 0 0
vb11 b11 0 {vdd}
vbt bt 0 0
vgain gain_s 0 {vdd}
rgain gain_s gain2 200
vcalen calen_s 0 0
rcalen calen_s calen 200
vaz az_s 0 0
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
op
let vout_mid_v = v(vout)
echo "vout_mid_v = $&vout_mid_v"
setplot const
let high = op1.v(vdd)

* normal operation, calen low
noise v(vout) vref_src dec 20 10 100k
let vout_uvrms = onoise_total * 1e6
echo "vout_uvrms = $&vout_uvrms"

* spectra for the datasheet, in the run's folder
set wr_singlescale wr_vecnames
setplot previous
wrdata noise_normal.txt onoise_spectrum

* calibration, calen and az high: density at 1 khz and white density from 100 khz to 1 mhz
alter vcalen dc = $&high
alter vaz dc = $&high
noise v(vout) vref_src dec 20 1k 1meg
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
