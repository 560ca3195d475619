# FarSpanRefDac

FarSpanRefDac is a 12-bit voltage-output R-2R DAC on SKY130 that calibrates its own four MSBs at
start-up. It sets the feedback reference of buck and LDO controllers, so its figures are static
accuracy and low-frequency noise. A res_high_po ladder divides a 0.5 V reference, a two-stage Miller
buffer drives the output at gain 2 (1.0 V span) or gain 1 (0.5 V span), and four signed 5-bit
current trims correct the weights of bits 8 to 11. An auto-zeroed comparator at the output and a
SystemVerilog sequencer find the trim codes by successive approximation in 128 clock cycles.

```
 VREF, VREFN ──► farspan_ladder ──── LOUT ──► farspan_buffer ──┬──► VOUT (10 pF ∥ 20 kΩ)
                  ▲ 13 legs   ▲ N8..N11            ▲ GAIN2      │
     farspan_driver ×13   farspan_trim ×4          │            ▼ (calibration only)
                  ▲           ▲                    │     farspan_comparator ── DEC
 CODE, CLK, RST_N, SPAN ──► farspan_sequencer (SystemVerilog) ◄─────────────┘
 DONE ◄──┘                      IBIAS, VREF ──► farspan_bias ──► buffer, comparator, trims
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 125 C |
| VREF | input | 0.5 V reference, source impedance at most 0.1 ohm |
| VREFN | input | ladder ground, returned apart from VSS |
| IBIAS | input | 10 uA sunk into an nfet diode |
| CLK | input | 500 kHz |
| RST_N | input | asynchronous, low holds the sequencer in reset at once; the release is synchronised to CLK and starts calibration |
| SPAN | input | 1 selects the 1.0 V span (gain 2), 0 the 0.5 V span |
| CODE[11:0] | input | registered on the rising CLK edge once DONE is high, less 8 for each negative trim (see below) |
| DONE | output | high once calibration has finished |
| VOUT | output | into 10 pF in parallel with 20 kohm |

## Calibration

Calibration runs at gain 2 for bit 8, then 9, 10 and 11. For bit k the auto-zero code sets bits 0
to k-1 and the terminating leg, so the ladder holds the lower bits plus one LSB, and the half trim
cell of bit k adds a quarter LSB. The judge code sets bit k alone. A successive-approximation
search over the trim code t (-16 to +15 steps of 0.5 LSB) keeps the largest code whose judge output
is not above the auto-zero output, which leaves the bit within (-0.25, +0.25] LSB of the corrected
lower bits. Trims of bits already calibrated stay applied.

The comparator auto-zeros once per bit and holds that level over the five decisions, so its input
moves only by the change of the trial code between decisions. While the reset is asserted the
ladder already holds the auto-zero code of bit 8.

| Step | Cycles at 500 kHz | Comparator |
|---|---|---|
| Reset synchroniser | 2 | off |
| Start | 2 | off |
| Fast settling of each bit (auto-zero code) | 2 | AZ and FAST asserted, filter resistor bypassed |
| Slow settling | 4 | AZ asserted, filter at its own time constant |
| Each of 5 decisions (judge code, trial code changed at the start) | 5 | AZ released and held, STROBE in the second half of the last cycle |
| Four bits, 4 x (2 + 4 + 5 x 5) | 124 | |
| DONE asserted on cycle | 128 | |

The 16-cell of the bit under calibration is steered in offset binary during its own calibration:
it injects while the bit is off and follows the sign bit of the trial code while the bit is on.
The difference between the judge and auto-zero injections is then exactly t steps for every trial
code, so the held level does not depend on the trial. Every other bit keeps the two's complement
steering (the 16-cell injects while the bit is off only for negative codes), whose on-minus-off
difference is the same t steps, so the codes found serve normal operation on both spans.

BLANK opens the comparator's input gate for the first half cycle of a bit's first decision, which
keeps the glitch of the ladder's step into the judge code out of the filter.

## Normal operation

Once DONE is high, each rising CLK edge registers CODE and applies it to the legs less 8 for each
negative trim code. A negative trim leaves its 16-cell on while its bit is off, 16 steps or 8 LSB
at every code, and the 8 codes taken off give that offset back, so the output follows CODE with no
offset of the trims' making. With n negative trims (0 to 4), codes 0 to 8n all give the output of
code 8n, and each MSB transition lies 8n codes above its nominal code. The reset is asserted at
once and released through a two-flop synchroniser, so a release anywhere in the clock period gives
the same calibration.

## Model and logic checks

The real-number model in `model/` (equations and parameters in `doc/model.rst`) runs the
sequencer's own RTL against the ladder as 13 leg weights and the transimpedances of its nodes, the
four trims as unit currents, the buffer as its DC transfer at either gain and the comparator as a
static error with decision noise drawn per decision from a fixed seed. The model bench simulates
each of those blocks at the corner and mismatch sample of its run (every drawn cell from its
extracted layout), then calibrates the model and sweeps all 4096 codes on both spans. The agree bench runs
one mismatch draw on transistors, calibration included, and in the model from a netlist with the
same instances in the same order, and compares the MSB-transition DNL at the transistor run's trim
codes. It fails unless a ladder unit and a resistor late in the netlist have the same value on
both sides. Known-answer tests hold the model's ladder with both rails against an independent nodal
solve, its buffer with offset and knots, and the sign of its static error.

The sequencer has a self-checking bench in Icarus (`benches/sequencer_bench.sv`) against the
model's analog part with preset bit errors: errors of both signs, at both ends of the trim range
(-8 and +7.5 LSB) and beyond it (10 LSB), trials that cross zero, 24 uV of decision noise, a reset
in the middle of calibration, CODE changing during calibration, SPAN toggled after DONE, four
negative trims with the code applied to the legs, the reset released at eight phases of the clock,
and SPAN low and toggled during calibration. Each case prints its own result. The reset test
(`benches/sequencer_reset.sv`) holds every input but the reset at X from power-up, drives DEC from
a fixed pattern after the release, and counts unknown outputs up to one cycle after DONE. `flow/run.sh` runs the stock
OpenROAD flow on the sequencer (sky130hd, 500 kHz, slow and fast libraries, 5 % derate early and
late); Yosys reads the RTL through its built-in slang frontend, and the flow's LVS step is not run
because it fails as installed.

The datasheet is `doc/datasheet.rst`.

## Results

Every figure below comes from the clean-clone run of `bash .ci/run` on 2026-12-21 on commit
2c9ed5a (the `signoff run signoff/farspan.toml` and `signoff run signoff/ladder.toml` that it
makes). The transistor figures are the same as in the two clean-clone runs before it. The ladder is
simulated from its extracted layout (capacitance only) in every bench that contains it: whole,
agree, ladder, step and noise, and in the model bench's ladder deck. The buffer, feedback network,
bias, trims, drivers and comparator are schematics. One LSB is 244 uV on the 1.0 V span and 122 uV
on the 0.5 V span. The datasheet's characteristics table (`doc/datasheet.rst`) is generated from
the same run by `make datasheet`.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| INL at the sampled codes, nominal (function_tt) | within 1 LSB | +0.110 LSB | | | extracted ladder | met |
| INL at the sampled codes, 2 mismatch samples (function) | within 1 LSB | -0.225, -0.180 | -0.213, -0.137 | -0.227, +0.342 | extracted ladder | met |
| DNL at the four MSB transitions, 2 mismatch samples (dnl_msb) | within 0.5 LSB | +0.269, -0.289 | +0.208, +0.200 | -0.279, -0.296 | extracted ladder | met |
| INL on the 0.5 V span after a span change, 2 samples (inl_0v5) | within 1 LSB | +0.077, -0.209 | -0.234, -0.129 | -0.043, +0.239 | extracted ladder | met |
| Cycles from reset release to DONE (done) | at most 128 | 122 | 122 | 122 | extracted ladder | met |
| Supply current, calibrated, code 4095 (idd) | at most 400 uA | 278, 272 uA | | | extracted ladder | met |
| Output noise, 10 Hz to 100 kHz, mid-scale (noise) | at most 50 uV | 13.1 uV | 11.6 uV | 14.7 uV | extracted ladder | met, and the 30 uV stretch |
| 64-LSB step settling, 1.0 V span (settle_1v0) | at most 3 us | 0.37 us | 0.43 us | 0.33 us | extracted ladder | met |
| 64-LSB step settling, 0.5 V span (settle_0v5) | at most 3 us | 0.25 us | 0.32 us | 0.20 us | extracted ladder | met |
| 64-LSB step settling, calibration state (settle_cal) | at most 3 us | 0.42 us | 0.44 us | 0.46 us | extracted ladder | met |
| Buffer phase margin, 1.0 V span (pm_1v0) | at least 55 deg | 90.0 deg | 92.8 deg | 85.7 deg | schematic | met |
| Buffer phase margin, 0.5 V span (pm_0v5) | at least 55 deg | 86.0 deg | 89.4 deg | 78.9 deg | schematic | met |
| Buffer phase margin, calibration state, worst of AZ, judge and fast phase (pm_cal) | at least 55 deg | 71.4 deg | 79.2 deg | 66.3 deg | schematic | met |
| Auto-zero loop phase margin, worst stage (comparator_az_pm) | at least 60 deg | 92.4 deg | 75.7 deg | 93.4 deg | schematic | met |
| V-to-I loop phase margin (bias_vi_pm) | at least 60 deg | 75.7 deg | 73.9 deg | 75.6 deg | schematic | met |
| Decision noise, `.noise` estimate (decision_noise) | at most 24 uV | 20.8 uV | 17.6 uV | 25.6 uV | schematic | missed at ff_hot, pending |
| Comparator static error after auto-zero (comparator_offset) | within 0.08 LSB | +0.018 LSB | +0.040 LSB | +0.009 LSB | schematic | met |
| VOUT white noise density in calibration (calibration_noise_white) | at most 40 nV/rtHz | 32.4 | 28.2 | 38.0 | extracted ladder | met |
| VOUT noise density at 1 kHz in calibration (calibration_noise_flicker) | at most 100 nV/rtHz | 87.9 | 78.6 | 93.0 | extracted ladder | met |
| Switch on-resistance difference (switch_ron_difference) | at most 2 ohm | 0.62 ohm | 1.68 ohm | 1.67 ohm | extracted ladder | met |
| Terminating leg's step (term_lsb) | 1 +- 0.05 LSB | 0.986 | 0.987 | 0.985 | extracted ladder | met |
| Driver dead time (dead_time) | at least 1 ns | 2.29 ns | 3.31 ns | 1.87 ns | extracted ladder | met |
| Trim step (trim_step) | 0.45 to 0.55 LSB | 0.498 | 0.502 | 0.496 | schematic | met |
| Widest trim gap (trim_gap) | at most 0.6 LSB | 0.500 | 0.502 | 0.498 | schematic | met |
| Half cell (half_cell) | 0.25 +- 0.03 LSB | 0.249 | 0.251 | 0.248 | schematic | met |
| Buffer chord deviation (chord_deviation) | at most 0.1 LSB | 0.011 | 0.006 | 0.030 | schematic | met |
| Buffer tail headroom, 0.51 V inputs (tail_headroom) | at least 100 mV | 534 mV | 171 mV | 951 mV | schematic | met |
| INL after calibration, 200 draws (inl_model) | within 1 LSB | -0.480 to +0.551 LSB | | | model | met |
| INL after calibration, 4 draws a corner (inl_model_corners) | within 1 LSB | | -0.266 to +0.295 | -0.388 to +0.358 | model | met |
| INL within 0.5 LSB, 200 draws (inl_model_stretch) | within 0.5 LSB | 199 of 200 draws | | | model | stretch, missed by one draw |
| MSB transitions within 0.5 LSB with decision noise (dnl_msb_yield) | mean at least 0.99 | 1.000 of 200 draws | | | model | met |
| Model against transistors, MSB DNL, same draw (model_agreement) | at most 0.25 LSB | 0.058, 0.061 | | | model and extracted ladder | met |
| Sequencer bench failures (sequencer_bench) | 0 | 0 of 8 cases | | | RTL in Icarus | met |
| Unknown outputs after reset (sequencer_reset) | 0 | 0 | | | RTL in Icarus | met |
| Routing violations of the stock flow (flow_routing) | 0 | 0 | | | sky130hd | met |
| Setup slack, slow and fast libraries, 5 % derate (flow_setup) | at least 0 | 597.8 ns | | | sky130hd | met |
| Hold slack, slow and fast libraries, 5 % derate (flow_hold) | at least 0 | 0.264 ns | | | sky130hd | met |

`signoff/ladder.toml` ended SIGNOFF PASS: Magic and KLayout DRC clean, LVS matched, term_lsb on
the ladder alone with its gates driven from 1 ns sources 1.003, 1.006 and 1.003 LSB at tt, ss_cold
and ff_hot, and both entries of the layout fault caught. The drawn ladder is 499 x 328 um
(163,761 um2, `doc/farspan_ladder.png`); the layout script prints a spread of 0.001 ohm
(VREF) and 0.002 ohm (VREFN) between the MSB branches and at most 0.026 ohm shared on a rail.

The model's 200 draws at tt give an INL before calibration of -1.316 to +1.310 LSB, an INL after
calibration on the 0.5 V span of -0.500 to +0.531 LSB, MSB DNL with decision noise of -0.426 to
+0.374 LSB and no trim code at an end of its range. Its parameters at tt come with a decision
noise of 20.7 to 21.2 uV and a comparator static error of -0.014 to +0.011 LSB from the model
bench's short comparator deck, which leaves out the filter's lag after a trial step (the comparator
bench's +0.018 LSB includes it). A draw took 6.1 to 13.5 s of CPU, 10.1 s on average. The agree
bench printed the same ladder resistor from both netlists (10022.1 and 10005.6 ohm in the two
draws); its trim codes differ from the transistor run's by up to 2 and 4 steps, because bit 9's
residual lies near the edge of the search window (-0.24 and -0.27 LSB on transistors) and the
difference carries into the codes of bits 10 and 11, while the DNL at the transistor run's codes
agrees within 0.061 LSB. The stock flow placed 331 cells (3437 um2 of cells on a 7009 um2 die) and
reports 3.60 uW at the slow corner and 5.32 uW at the fast corner with its default switching
activity; it took 280 s. Both slacks are set by RST_N's recovery and removal checks.

Reported without a limit: untrimmed output offset 3.1 and 4.4 mV and gain error -0.147 and
-0.158 % in the two tt mismatch samples (-0.05 mV and -0.098 % at tt nominal), comparator input
noise 14.0, 12.3 and 16.9 uV at tt, ss_cold and ff_hot (`.noise` estimates). The trim codes at tt
nominal are 0 for bits 8 to 11; over the six mismatch samples bit 10 takes -2 to +1 steps and bit
11 -4 to +1. The logic's own supply current is not in the transistor runs, because the sequencer
runs in Icarus through d_cosim.

The decision noise is met at tt and ss_cold and missed at ff_hot by 1.6 uV after three recorded
attempts (`doc/failures.rst`). At 125 C the two samples of VOUT through the input filter give
15.2 and 14.3 uV and the preamplifier's sampled noise 11.0 uV. The crossings are recorded in
`doc/crossings.rst`: every block works there, and the chord deviation (0.13 and 0.16 LSB at the
two fast and hot crossings with high resistors) and the decision noise (25.1 uV at the slow and
hot crossings) are open in `signoff/pending`.

Times: `bash .ci/run` on a clean clone with eight cores took 18 min 14 s (1094 s) on commit
2c9ed5a, with 861 s for the specification's rows and 50 s for its three planted faults. It took
21 min 43 s (1303 s) on commit 244e0b7, whose changes after 2c9ed5a are documents, the datasheet
table's generator with its test and a comment in `signoff/pending`, with the same figures (1080 s
for the rows, 52 s for the faults), and 20 min 31 s (1231 s) on commit 951449b, after the model
and agree benches' parameter hand-over was simplified, again with the same figures (1011 s for the
rows, 47 s for the faults). An earlier run, with the model fault aimed at inl_model, took
38 min 33 s (2313 s), because that fault reran all 200 model draws on the two cores that signoff
gives each fault (974 s); the fault now aims at inl_model_corners. The clean-clone runs before the
model took 13 to 16 minutes. One whole run at tt took 4 min 10 s (237 s of CPU) beside other
jobs, and 4 min 53 s (290 s of CPU) on an otherwise idle machine, so the 5 minute aim is met with
little margin.

The planted circuit fault `tests/faults/half_cell_full_unit.patch` gives the half cell a full
unit's sources and moved half_lsb to 0.50 LSB, so the half_cell row caught it. The planted layout
fault `tests/faults/term_leg_on_next_node.patch` draws the terminating leg on the next ladder node;
it fails LVS and moves term_lsb to 1.64 LSB. The planted model fault
`tests/faults/trim_cell4_at_cell8_size.patch` gives each trim's 4 cell the 8 cell's sources, which
leaves gaps of five steps between trim codes 3 and 4 and between -5 and -4; in a trial of four draws
at each extreme corner the model's INL reached -1.833 LSB with four of the eight draws beyond
1 LSB, and in the clean-clone run the inl_model_corners row caught it. The planted logic fault
`tests/faults/sequencer_own_bit_twos_complement.patch` steers the bit under calibration in two's
complement, so the held auto-zero level depends on the trial; the sequencer bench caught it with
7 failures.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. Only a run that
ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. `signoff/farspan.limits.toml` is an unchanged copy of the locked
limits, and `signoff/farspan.toml` adds the cells, benches, project rows and planted faults. Each
drawn cell has its own configuration of kind analog (Magic and KLayout DRC, netgen LVS, capacitance
extraction, one row on that block alone at the three corners, and a planted layout fault):

| Configuration | Cell | Row on the extracted cell |
|---|---|---|
| `signoff/ladder.toml` | farspan_ladder | term_lsb, gates from 1 ns sources |
| `signoff/trim.toml` | farspan_trim | gap_steps and half_steps, in the trim's own mean step, node at 0 to 0.5 V |
| `signoff/bias.toml` | farspan_bias | vi_pm, the V-to-I loop's phase margin |
| `signoff/driver.toml` | farspan_driver | dead_time into the widest leg's gates |

## Running

Two commands do all of the set-up on a fresh machine (they install the Python packages of
`requirements.txt` first):

| Command | What it does |
|---|---|
| `make whole` | draws every cell that is simulated extracted, then runs the whole circuit at the typical corner: calibration, then the sampled codes on both spans; prints the DONE cycle, the trim codes, the MSB DNL and both INL figures |
| `make test` | the measurement tests (pytest), then `signoff run` of every drawn cell's configuration and of `signoff/farspan.toml` on every bench, corner and planted fault |

`.ci/run` installs what the tests use, prints `signoff/pending` and runs `make test`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws every drawn cell into `build/layout/`; each script prints what it checks (the ladder its wiring at 27 C and 125 C and each bit's weight error) and fails when a check fails |
| `make picture` | `doc/farspan_*.png` from those GDS files |
| `make crossings` | each block's shortest bench at the eight crossings of `crossings/farspan_crossings.toml`, outside CI; writes `doc/crossings_figures.rst` |
| `make tables` | the gm/ID and inverter delay tables in `build/tables` from ngspice sweeps of the kit's devices |
| `make rtl` | compiles the sequencer for the whole-circuit bench |
| `make model` | compiles the real-number model around the sequencer |
| `make plots` | the datasheet's curves in `doc/plots/`, each from its own run at tt, outside CI |
| `make datasheet` | `doc/datasheet_table.rst` and `doc/datasheet_area.rst` from the runs of `make signoff` |
| `bash flow/run.sh` | the stock OpenROAD flow on the sequencer, into `build/flow` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `farspan_core`, which connects them |
| `layout/` | one gdstk script a drawn cell, their shared drawing primitives, and the script of the pictures |
| `rtl/` | the sequencer |
| `model/` | the real-number model of the analog blocks and its top level around the sequencer |
| `flow/` | the stock OpenROAD flow's settings, constraints and figure script for the sequencer |
| `benches/` | ngspice decks, one a bench, and the d_cosim wrapper of the whole-circuit bench |
| `python/farspan/` | the gm/ID tables, the INL and DNL extractor, the model and agree benches, the crossing tables and the datasheet's generators |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `crossings/` | the crossing corners, a configuration that CI does not run |
| `doc/` | the datasheet and its curves, the model, the design review, the failure log and the crossings |
