FarSpanRefDac whole circuit, calibration then sampled codes
.include ../spice/farspan_core.spice
.include whole_circuit.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* logic threshold for the measures
.csparam half_supply={vdd / 2}
.csparam supply={vdd}

* sequencer through d_cosim
abridge_in [dec span rst_n clki] [d_dec d_span d_rst_n d_clk] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
asequencer [d_dec d_span d_rst_n d_clk] [d_done d_calen d_gain2 d_strobe d_az d_fast d_blank d_t11_h d_t11_16 d_t11_8 d_t11_4 d_t11_2 d_t11_1 d_t10_h d_t10_16 d_t10_8 d_t10_4 d_t10_2 d_t10_1 d_t9_h d_t9_16 d_t9_8 d_t9_4 d_t9_2 d_t9_1 d_t8_h d_t8_16 d_t8_8 d_t8_4 d_t8_2 d_t8_1 d_span_drive d_bt d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/whole.vvp"]
abridge_out [d_done d_calen d_gain2 d_strobe d_az d_fast d_blank d_t11_h d_t11_16 d_t11_8 d_t11_4 d_t11_2 d_t11_1 d_t10_h d_t10_16 d_t10_8 d_t10_4 d_t10_2 d_t10_1 d_t9_h d_t9_16 d_t9_8 d_t9_4 d_t9_2 d_t9_1 d_t8_h d_t8_16 d_t8_8 d_t8_4 d_t8_2 d_t8_1 d_span_drive d_bt d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [done calen_logic gain2_logic strobe_logic az_logic fast_logic blank_logic t11_h_logic t11_16_logic t11_8_logic t11_4_logic t11_2_logic t11_1_logic t10_h_logic t10_16_logic t10_8_logic t10_4_logic t10_2_logic t10_1_logic t9_h_logic t9_16_logic t9_8_logic t9_4_logic t9_2_logic t9_1_logic t8_h_logic t8_16_logic t8_8_logic t8_4_logic t8_2_logic t8_1_logic span_ideal bt_logic b11_logic b10_logic b9_logic b8_logic b7_logic b6_logic b5_logic b4_logic b3_logic b2_logic b1_logic b0_logic] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

* Every sequencer output that enters the core does so through a stock cell of ordinary drive,
* as the routed logic would drive it.
xdrive_calen calen_logic 0 0 vdd vdd calen sky130_fd_sc_hd__buf_2
xdrive_gain2 gain2_logic 0 0 vdd vdd gain2 sky130_fd_sc_hd__buf_2
xdrive_strobe strobe_logic 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xdrive_az az_logic 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xdrive_fast fast_logic 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
xdrive_blank blank_logic 0 0 vdd vdd blank sky130_fd_sc_hd__buf_2
xdrive_t11_h t11_h_logic 0 0 vdd vdd t11_h sky130_fd_sc_hd__buf_2
xdrive_t11_16 t11_16_logic 0 0 vdd vdd t11_16 sky130_fd_sc_hd__buf_2
xdrive_t11_8 t11_8_logic 0 0 vdd vdd t11_8 sky130_fd_sc_hd__buf_2
xdrive_t11_4 t11_4_logic 0 0 vdd vdd t11_4 sky130_fd_sc_hd__buf_2
xdrive_t11_2 t11_2_logic 0 0 vdd vdd t11_2 sky130_fd_sc_hd__buf_2
xdrive_t11_1 t11_1_logic 0 0 vdd vdd t11_1 sky130_fd_sc_hd__buf_2
xdrive_t10_h t10_h_logic 0 0 vdd vdd t10_h sky130_fd_sc_hd__buf_2
xdrive_t10_16 t10_16_logic 0 0 vdd vdd t10_16 sky130_fd_sc_hd__buf_2
xdrive_t10_8 t10_8_logic 0 0 vdd vdd t10_8 sky130_fd_sc_hd__buf_2
xdrive_t10_4 t10_4_logic 0 0 vdd vdd t10_4 sky130_fd_sc_hd__buf_2
xdrive_t10_2 t10_2_logic 0 0 vdd vdd t10_2 sky130_fd_sc_hd__buf_2
xdrive_t10_1 t10_1_logic 0 0 vdd vdd t10_1 sky130_fd_sc_hd__buf_2
xdrive_t9_h t9_h_logic 0 0 vdd vdd t9_h sky130_fd_sc_hd__buf_2
xdrive_t9_16 t9_16_logic 0 0 vdd vdd t9_16 sky130_fd_sc_hd__buf_2
xdrive_t9_8 t9_8_logic 0 0 vdd vdd t9_8 sky130_fd_sc_hd__buf_2
xdrive_t9_4 t9_4_logic 0 0 vdd vdd t9_4 sky130_fd_sc_hd__buf_2
xdrive_t9_2 t9_2_logic 0 0 vdd vdd t9_2 sky130_fd_sc_hd__buf_2
xdrive_t9_1 t9_1_logic 0 0 vdd vdd t9_1 sky130_fd_sc_hd__buf_2
xdrive_t8_h t8_h_logic 0 0 vdd vdd t8_h sky130_fd_sc_hd__buf_2
xdrive_t8_16 t8_16_logic 0 0 vdd vdd t8_16 sky130_fd_sc_hd__buf_2
xdrive_t8_8 t8_8_logic 0 0 vdd vdd t8_8 sky130_fd_sc_hd__buf_2
xdrive_t8_4 t8_4_logic 0 0 vdd vdd t8_4 sky130_fd_sc_hd__buf_2
xdrive_t8_2 t8_2_logic 0 0 vdd vdd t8_2 sky130_fd_sc_hd__buf_2
xdrive_t8_1 t8_1_logic 0 0 vdd vdd t8_1 sky130_fd_sc_hd__buf_2
xdrive_bt bt_logic 0 0 vdd vdd bt sky130_fd_sc_hd__buf_2
xdrive_b11 b11_logic 0 0 vdd vdd b11 sky130_fd_sc_hd__buf_2
xdrive_b10 b10_logic 0 0 vdd vdd b10 sky130_fd_sc_hd__buf_2
xdrive_b9 b9_logic 0 0 vdd vdd b9 sky130_fd_sc_hd__buf_2
xdrive_b8 b8_logic 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
xdrive_b7 b7_logic 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
xdrive_b6 b6_logic 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xdrive_b5 b5_logic 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xdrive_b4 b4_logic 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xdrive_b3 b3_logic 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xdrive_b2 b2_logic 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xdrive_b1 b1_logic 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xdrive_b0 b0_logic 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

.control
* ngspice drops trtol to 1 once XSPICE devices are present, which is several times slower.
* The looser truncation and relative tolerances and KLU more than halve the run time.
set xtrtol=30
save v(vout) v(done) i(vdd) v(calen) v(az) v(az_logic) v(fast) v(b8) v(b9) v(b10) v(b11) v(t8_1) v(t8_2) v(t8_4) v(t8_8) v(t8_16) v(t9_1) v(t9_2) v(t9_4) v(t9_8) v(t9_16) v(t10_1) v(t10_2) v(t10_4) v(t10_8) v(t10_16) v(t11_1) v(t11_2) v(t11_4) v(t11_8) v(t11_16)
* DONE is expected at cycle 128; a later DONE leaves the last codes outside the run, and their
* measures then fail the run
let tstop = 3u + 2u * 130 + 2u + 18 * 4u
option klu reltol=4e-3
tran 100n $&tstop
* waveform for the datasheet's calibration plot, in the run's folder
set wr_singlescale wr_vecnames
wrdata calibration_wave.txt v(vout) v(done) v(calen) v(az) v(b8) v(b9) v(b10) v(b11) v(t8_1) v(t8_2) v(t8_4) v(t8_8) v(t8_16) v(t9_1) v(t9_2) v(t9_4) v(t9_8) v(t9_16) v(t10_1) v(t10_2) v(t10_4) v(t10_8) v(t10_16) v(t11_1) v(t11_2) v(t11_4) v(t11_8) v(t11_16)
rusage trantime tranpoints traniter
meas tran t_done when v(done)=$&half_supply rise=1
let done_cycles = floor((t_done - 3u) / 2u + 0.5)

* AZ and FAST pins half a cycle into each bit's fast phase, where both are asserted, and half a
* cycle before it, where both are released
let pins_high = vector(8)
let pins_low = vector(8)
let slot = 0
foreach edge 1 2 3 4
  meas tran az_rise$edge when v(az_logic)=$&half_supply rise=$edge
  let during = az_rise$edge + 0.5u
  let before = az_rise$edge - 0.5u
  meas tran az_on$edge find v(az) at=$&during
  meas tran fast_on$edge find v(fast) at=$&during
  meas tran az_off$edge find v(az) at=$&before
  meas tran fast_off$edge find v(fast) at=$&before
  let pins_high[slot] = az_on$edge / supply
  let pins_high[slot + 1] = fast_on$edge / supply
  let pins_low[slot] = az_off$edge / supply
  let pins_low[slot + 1] = fast_off$edge / supply
  let slot = slot + 2
end
let control_high_frac = vecmin(pins_high)
let control_low_frac = vecmax(pins_low)

* the value farthest from zero, with its sign
define signed_worst(x) vecmax(x) * (vecmax(x) ge -vecmin(x)) + vecmin(x) * (vecmax(x) lt -vecmin(x))

* each code holds two cycles from the clock edge after DONE; its level is the mean of the
* last microsecond but 0.2 us of its hold
let hold = 4u
compose codes values 256 255 256 511 512 1023 1024 1365 2047 2048 2730 4095 4095 4095 2730 2048 1365 256
compose moved values 0 1 1 1 1 1 1 0 1 1 0 0 0 0 0 0 0 0
let levels = vector(18)
let slot = 0
while slot < 18
  let stop = t_done + 2u + slot * hold + hold - 0.2u
  let start = stop - 1u
  meas tran level avg v(vout) from=$&start to=$&stop
  let levels[slot] = level
  let slot = slot + 1
end
let stop = t_done + 2u + 11 * hold + hold - 0.2u
let start = stop - 1u
meas tran idd avg i(vdd) from=$&start to=$&stop

* The sequencer takes 8 codes off for each negative trim, whose 16-cell is then on while its bit
* is off. Every MSB is off at code 256, so the 16-cells read there give the shift of the codes
* that the stimulus moved.
let stop = t_done + 2u + hold - 0.2u
meas tran negative8 find v(t8_16) at=$&stop
meas tran negative9 find v(t9_16) at=$&stop
meas tran negative10 find v(t10_16) at=$&stop
meas tran negative11 find v(t11_16) at=$&stop
let code_shift = 8 * ((negative8 gt half_supply) + (negative9 gt half_supply) + (negative10 gt half_supply) + (negative11 gt half_supply))
let codes = codes + moved * code_shift

* 1.0 V span, line through codes 256 and 4095
let lsb = (levels[11] - levels[0]) / 3839
let inl = (levels[0,11] - levels[0] - (codes[0,11] - 256) * lsb) / lsb
let inl_pts_lsb = signed_worst(inl)
let dnl8 = (levels[2] - levels[1]) / lsb - 1
let dnl9 = (levels[4] - levels[3]) / lsb - 1
let dnl10 = (levels[6] - levels[5]) / lsb - 1
let dnl11 = (levels[9] - levels[8]) / lsb - 1
let dnl = vector(4)
let dnl[0] = dnl8
let dnl[1] = dnl9
let dnl[2] = dnl10
let dnl[3] = dnl11
let dnl_msb_lsb = signed_worst(dnl)

* 0.5 V span after SPAN dropped and one slot to settle, line through its codes 256 and 4095
let lsb_half = (levels[13] - levels[17]) / 3839
let inl_half = (levels[13,17] - levels[17] - (codes[13,17] - 256) * lsb_half) / lsb_half
let inl_0v5_lsb = signed_worst(inl_half)

let idd_ua = -idd * 1e6
let offset_mv = (levels[0] - 256 * lsb) * 1e3
let gain_error_pct = (lsb * 4096 / 1.0 - 1) * 100
let span_ratio = lsb_half / lsb
echo "done_cycles = $&done_cycles"
echo "control_high_frac = $&control_high_frac"
echo "control_low_frac = $&control_low_frac"
echo "code_shift = $&code_shift"
echo "inl_pts_lsb = $&inl_pts_lsb"
echo "dnl_msb_lsb = $&dnl_msb_lsb"
echo "dnl_bit8_lsb = $&dnl8"
echo "dnl_bit9_lsb = $&dnl9"
echo "dnl_bit10_lsb = $&dnl10"
echo "dnl_bit11_lsb = $&dnl11"
echo "inl_0v5_lsb = $&inl_0v5_lsb"
echo "span_ratio = $&span_ratio"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
