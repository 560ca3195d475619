* FarSpanRefDac around farspan_core: sources, load and the core, shared by the whole bench and
* the agree bench, whose model inputs need the same instances in the same order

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
* span follows the stimulus, which drops it after the 1.0 V codes
rspan_source span_ideal span 200

* load
cload vout 0 10p
rload vout 0 20k

xcore vdd 0 vref vrefn ibias vout clk clki b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 bt t8_1 t8_2 t8_4 t8_8 t8_16 t8_h t9_1 t9_2 t9_4 t9_8 t9_16 t9_h t10_1 t10_2 t10_4 t10_8 t10_16 t10_h t11_1 t11_2 t11_4 t11_8 t11_16 t11_h az fast blank strobe calen gain2 dec farspan_core

* The trapezoidal rule can step the comparator's latch across its regeneration into the wrong
* state, so the run integrates with gear.
.options method=gear
