FarSpanRefDac model inputs from the whole circuit's own instances, dc
.include ../spice/farspan_core.spice
.include whole_circuit.inc

* The agree bench gives this deck a copy of farspan_core with the same instances in the same
* order, so that every device draws the same mismatch as in the whole bench, but with the
* ladder's gates on probe_h and probe_l nets and the buffer's input on probe_in. The sequencer's
* outputs come from sources placed after the core.

* The ladder's star points held at the rails, as in the model bench's ladder deck; the model adds
* the rails' resistance, measured here by moving each star point by 1 mV with every leg off.
vstarp xcore.vref_star 0 dc 0.5
vstarn xcore.vrefn_star 0 dc 0

* span pin and comparator held, auto-zero on so that no node of the comparator floats
vspan span_ideal 0 {vdd}
vaz az 0 {vdd}
vcalen calen 0 {vdd}
vfast fast 0 0
vblank blank 0 0
vstrobe strobe 0 0
vgain gain2 0 {vdd}
vlegs b0 0 0
rleg1 b1 b0 1
rleg2 b2 b0 1
rleg3 b3 b0 1
rleg4 b4 b0 1
rleg5 b5 b0 1
rleg6 b6 b0 1
rleg7 b7 b0 1
rleg8 b8 b0 1
rleg9 b9 b0 1
rleg10 b10 b0 1
rleg11 b11 b0 1
rlegt bt b0 1

* Leg gates: state 0 has every leg at vrefn, states 1 to 13 turn on legs 0 to 11 and the
* terminating leg alone, states 14 to 17 drive 1 uA into N8, N9, N10 and LOUT.
vstate state 0 dc 0
bgh0 xcore.probe_h0 0 v = {vdd} * (abs(v(state) - 1) < 0.5)
bgl0 xcore.probe_l0 0 v = {vdd} * (abs(v(state) - 1) >= 0.5)
bgh1 xcore.probe_h1 0 v = {vdd} * (abs(v(state) - 2) < 0.5)
bgl1 xcore.probe_l1 0 v = {vdd} * (abs(v(state) - 2) >= 0.5)
bgh2 xcore.probe_h2 0 v = {vdd} * (abs(v(state) - 3) < 0.5)
bgl2 xcore.probe_l2 0 v = {vdd} * (abs(v(state) - 3) >= 0.5)
bgh3 xcore.probe_h3 0 v = {vdd} * (abs(v(state) - 4) < 0.5)
bgl3 xcore.probe_l3 0 v = {vdd} * (abs(v(state) - 4) >= 0.5)
bgh4 xcore.probe_h4 0 v = {vdd} * (abs(v(state) - 5) < 0.5)
bgl4 xcore.probe_l4 0 v = {vdd} * (abs(v(state) - 5) >= 0.5)
bgh5 xcore.probe_h5 0 v = {vdd} * (abs(v(state) - 6) < 0.5)
bgl5 xcore.probe_l5 0 v = {vdd} * (abs(v(state) - 6) >= 0.5)
bgh6 xcore.probe_h6 0 v = {vdd} * (abs(v(state) - 7) < 0.5)
bgl6 xcore.probe_l6 0 v = {vdd} * (abs(v(state) - 7) >= 0.5)
bgh7 xcore.probe_h7 0 v = {vdd} * (abs(v(state) - 8) < 0.5)
bgl7 xcore.probe_l7 0 v = {vdd} * (abs(v(state) - 8) >= 0.5)
bgh8 xcore.probe_h8 0 v = {vdd} * (abs(v(state) - 9) < 0.5)
bgl8 xcore.probe_l8 0 v = {vdd} * (abs(v(state) - 9) >= 0.5)
bgh9 xcore.probe_h9 0 v = {vdd} * (abs(v(state) - 10) < 0.5)
bgl9 xcore.probe_l9 0 v = {vdd} * (abs(v(state) - 10) >= 0.5)
bgh10 xcore.probe_h10 0 v = {vdd} * (abs(v(state) - 11) < 0.5)
bgl10 xcore.probe_l10 0 v = {vdd} * (abs(v(state) - 11) >= 0.5)
bgh11 xcore.probe_h11 0 v = {vdd} * (abs(v(state) - 12) < 0.5)
bgl11 xcore.probe_l11 0 v = {vdd} * (abs(v(state) - 12) >= 0.5)
bght xcore.probe_ht 0 v = {vdd} * (abs(v(state) - 13) < 0.5)
bglt xcore.probe_lt 0 v = {vdd} * (abs(v(state) - 13) >= 0.5)
btestn8 0 xcore.n8 i = 1u * (abs(v(state) - 14) < 0.5)
btestn9 0 xcore.n9 i = 1u * (abs(v(state) - 15) < 0.5)
btestn10 0 xcore.n10 i = 1u * (abs(v(state) - 16) < 0.5)
btestlout 0 xcore.lout i = 1u * (abs(v(state) - 17) < 0.5)

* buffer input
vin xcore.probe_in 0 dc 0.25

* every trim cell input on one source
vcells cells 0 dc 0
rtrim8_1 t8_1 cells 1
rtrim8_2 t8_2 cells 1
rtrim8_4 t8_4 cells 1
rtrim8_8 t8_8 cells 1
rtrim8_16 t8_16 cells 1
rtrim8_h t8_h cells 1
rtrim9_1 t9_1 cells 1
rtrim9_2 t9_2 cells 1
rtrim9_4 t9_4 cells 1
rtrim9_8 t9_8 cells 1
rtrim9_16 t9_16 cells 1
rtrim9_h t9_h cells 1
rtrim10_1 t10_1 cells 1
rtrim10_2 t10_2 cells 1
rtrim10_4 t10_4 cells 1
rtrim10_8 t10_8 cells 1
rtrim10_16 t10_16 cells 1
rtrim10_h t10_h cells 1
rtrim11_1 t11_1 cells 1
rtrim11_2 t11_2 cells 1
rtrim11_4 t11_4 cells 1
rtrim11_8 t11_8 cells 1
rtrim11_16 t11_16 cells 1
rtrim11_h t11_h cells 1

.options reltol=1e-6 vntol=1e-10 abstol=1e-14
.csparam supply={vdd}

.control
set num_threads=1

* rails
alter vstarp dc = 0.499
alter vstarn dc = 0.001
op
let rail = 1m / abs(i(vstarp))
echo "ladder_rail_ref_ohm = $&rail"
let rail = 1m / abs(i(vstarn))
echo "ladder_rail_gnd_ohm = $&rail"
alter vstarp dc = 0.5
alter vstarn dc = 0

* legs and trim-node transfers at LOUT
dc vstate 0 17 1
let lout = v(xcore.lout)
let base = lout[0]
echo "ladder_offset_v = $&base"
let step = 1
foreach leg 0 1 2 3 4 5 6 7 8 9 10 11 t
  let weight = (lout[step] - base) / 0.5
  echo "ladder_weight_$leg = $&weight"
  let step = step + 1
end
let z = (lout[14,17] - base) / 1u
let zout = z[3]
echo "ladder_zout_ohm = $&zout"
foreach k 8 9 10
  let ratio = z[$k - 8] / z[$k - 7]
  echo "ladder_ratio_$k = $&ratio"
end

* trim cells: the switches' leakage with every cell off, then each cell's switches with every
* cell on; the agree bench writes the probes, which depend on the netlist's device names
op
* off currents
alter vcells dc = $&supply
op
* cell currents
alter vcells dc = 0

* buffer transfer at gain 2 and gain 1, five ladder levels over codes 256 to 4095
setplot const
let low = 256 * 0.5 / 4096
let high = 4095 * 0.5 / 4096
let step = (high - low) / 4
echo "buffer_in_low_v = $&low"
echo "buffer_in_high_v = $&high"
foreach g 2 1
  if $g = 2
    alter vgain dc = $&supply
  else
    alter vgain dc = 0
  end
  dc vin $&low $&high $&step
  let input = v(xcore.probe_in)
  let last = length(input) - 1
  let slope = (v(vout)[last] - v(vout)[0]) / (input[last] - input[0])
  let offset = v(vout)[0] - slope * input[0]
  let deviation = v(vout) - offset - slope * input
  echo "buffer_g{$g}_offset_v = $&offset"
  echo "buffer_g{$g}_gain = $&slope"
  foreach i 1 2 3
    let value = deviation[$i]
    echo "buffer_g{$g}_dev{$i}_v = $&value"
  end
end
.endc

.end
