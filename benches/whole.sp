FarSpanRefDac whole circuit, calibration then sampled codes
.include ../spice/farspan_core.spice

* supplies and reference
vdd vdd 0 {vdd}
vref_source vref_ideal 0 0.5
rref_source vref_ideal vref 0.1
rrefn_return vrefn 0 0.1
ibias_source 0 ibias 10u
rbias_source ibias 0 10meg
cbias_source ibias 0 1p

* clock, reset and span
vclk_source clk_ideal 0 pulse(0 {vdd} 1u 10n 10n 0.99u 2u)
rclk_source clk_ideal clk 200
vrst rst_n 0 pulse(0 {vdd} 4u 10n 10n 1 2)
vspan span 0 {vdd}

* logic threshold for the measures
.csparam half_supply={vdd / 2}

* load
cload vout 0 10p
rload vout 0 20k

xcore vdd 0 vref vrefn ibias vout clk clki b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 bt t8_1 t8_2 t8_4 t8_8 t8_16 t8_h t9_1 t9_2 t9_4 t9_8 t9_16 t9_h t10_1 t10_2 t10_4 t10_8 t10_16 t10_h t11_1 t11_2 t11_4 t11_8 t11_16 t11_h az fast blank strobe calen gain2 dec farspan_core

* The trapezoidal rule can step the comparator's latch across its regeneration into the wrong
* state, so the run integrates with gear.
.options method=gear

* sequencer through d_cosim
abridge_in [dec span rst_n clki] [d_dec d_span d_rst_n d_clk] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
asequencer [d_dec d_span d_rst_n d_clk] [d_done d_calen d_gain2 d_strobe d_az d_fast d_blank d_t11_h d_t11_16 d_t11_8 d_t11_4 d_t11_2 d_t11_1 d_t10_h d_t10_16 d_t10_8 d_t10_4 d_t10_2 d_t10_1 d_t9_h d_t9_16 d_t9_8 d_t9_4 d_t9_2 d_t9_1 d_t8_h d_t8_16 d_t8_8 d_t8_4 d_t8_2 d_t8_1 d_bt d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/whole.vvp"]
abridge_out [d_done d_calen d_gain2 d_strobe d_az d_fast d_blank d_t11_h d_t11_16 d_t11_8 d_t11_4 d_t11_2 d_t11_1 d_t10_h d_t10_16 d_t10_8 d_t10_4 d_t10_2 d_t10_1 d_t9_h d_t9_16 d_t9_8 d_t9_4 d_t9_2 d_t9_1 d_t8_h d_t8_16 d_t8_8 d_t8_4 d_t8_2 d_t8_1 d_bt d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [done calen gain2 strobe az fast blank t11_h t11_16 t11_8 t11_4 t11_2 t11_1 t10_h t10_16 t10_8 t10_4 t10_2 t10_1 t9_h t9_16 t9_8 t9_4 t9_2 t9_1 t8_h t8_16 t8_8 t8_4 t8_2 t8_1 bt b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

.control
* ngspice drops trtol to 1 once XSPICE devices are present, which is several times slower
set xtrtol=7
save v(vout) v(done) i(vdd)
tran 50n 319u
meas tran t_done when v(done)=$&half_supply rise=1
meas tran v255 avg v(vout) from=257.8u to=258.8u
meas tran v256 avg v(vout) from=263.8u to=264.8u
meas tran v511 avg v(vout) from=269.8u to=270.8u
meas tran v512 avg v(vout) from=275.8u to=276.8u
meas tran v1023 avg v(vout) from=281.8u to=282.8u
meas tran v1024 avg v(vout) from=287.8u to=288.8u
meas tran v1365 avg v(vout) from=293.8u to=294.8u
meas tran v2047 avg v(vout) from=299.8u to=300.8u
meas tran v2048 avg v(vout) from=305.8u to=306.8u
meas tran v2730 avg v(vout) from=311.8u to=312.8u
meas tran v4095 avg v(vout) from=317.8u to=318.8u
meas tran idd avg i(vdd) from=317.8u to=318.8u

let done_cycles = floor((t_done - 3u) / 2u + 0.5)
let lsb = (v4095 - v256) / 3839
let inl_pts_lsb = 0
foreach code 255 256 511 512 1023 1024 1365 2047 2048 2730 4095
  let inl = (v$code - v256 - ($code - 256) * lsb) / lsb
  if abs(inl) > abs(inl_pts_lsb)
    let inl_pts_lsb = inl
  end
end
let dnl_msb_lsb = 0
let dnl8 = (v256 - v255) / lsb - 1
let dnl9 = (v512 - v511) / lsb - 1
let dnl10 = (v1024 - v1023) / lsb - 1
let dnl11 = (v2048 - v2047) / lsb - 1
foreach bit 8 9 10 11
  let dnl = dnl$bit
  if abs(dnl) > abs(dnl_msb_lsb)
    let dnl_msb_lsb = dnl
  end
end
let idd_ua = -idd * 1e6
let offset_mv = (v256 - 256 * lsb) * 1e3
let gain_error_pct = (lsb * 4096 / 1.0 - 1) * 100
echo "done_cycles = $&done_cycles"
echo "inl_pts_lsb = $&inl_pts_lsb"
echo "dnl_msb_lsb = $&dnl_msb_lsb"
echo "dnl_bit8_lsb = $&dnl8"
echo "dnl_bit9_lsb = $&dnl9"
echo "dnl_bit10_lsb = $&dnl10"
echo "dnl_bit11_lsb = $&dnl11"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
