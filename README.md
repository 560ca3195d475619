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
| VREFN | input | ladder ground, returned apart from VSS, source impedance at most 0.1 ohm, as for VREF |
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
| Each of 5 decisions (judge code, trial code changed at the start) | 5 | AZ released and held, FAST in the first half cycle of decisions 2 to 5, STROBE in the second half of the last cycle |
| Four bits, 4 x (2 + 4 + 5 x 5) | 124 | |
| DONE asserted on cycle | 128 | |

The 16-cell of the bit under calibration is steered in offset binary during its own calibration:
it injects while the bit is off and follows the sign bit of the trial code while the bit is on.
The difference between the judge and auto-zero injections is then exactly t steps for every trial
code, so the held level does not depend on the trial. Every other bit keeps the two's complement
steering (the 16-cell injects while the bit is off only for negative codes), whose on-minus-off
difference is the same t steps, so the codes found serve normal operation on both spans.

BLANK opens the comparator's input gate for the first half cycle of a bit's first decision, which
keeps the glitch of the ladder's step into the judge code out of the filter. FAST bypasses the
filter resistor for the first half cycle of decisions 2 to 5, so the filter starts each of them
from its own trial level instead of carrying part of the previous trial into the strobe. The first
decision starts from the held level and needs no bypass.

## Normal operation

Once DONE is high, each rising CLK edge registers CODE and applies it to the legs less 8 for each
negative trim code. A negative trim leaves its 16-cell on while its bit is off, 16 steps or 8 LSB
at every code, and the 8 codes taken off give that offset back, so the output follows CODE with no
offset of the trims' making. With n negative trims (0 to 4), codes 0 to 8n all give the output of
code 8n, and each MSB transition lies 8n codes above its nominal code. VOUT follows CODE in this
way over codes 256 to 4095, the range of the INL figures. Below that, the buffer's output stage
does not reach VSS into the 20 kohm load, and the lowest codes give about the same output. The
reset is asserted at once and released through a two-flop synchroniser, so a release anywhere in
the clock period gives the same calibration.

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
and SPAN low and toggled during calibration. Each case prints its own result, and each full
calibration must give 20 strobes, 4 auto-zero phases, 4 blanks and 20 FAST pulses (4 fast phases
and the bypass at the start of 16 decisions), with FAST low at every strobe and blank and in the
second half of every cycle outside the fast phase. The reset test
(`benches/sequencer_reset.sv`) holds every input but the reset at X from power-up, drives DEC from
a fixed pattern after the release, and counts unknown outputs up to one cycle after DONE. `flow/run.sh` runs the stock
OpenROAD flow on the sequencer (sky130hd, 500 kHz, slow and fast libraries, 5 % derate early and
late); Yosys reads the RTL through its built-in slang frontend, and the flow's LVS step is not run
because it fails as installed.

The datasheet is `doc/datasheet.rst`.

## Results

Every figure below comes from the clean-clone run of `bash .ci/run` on 2026-12-22 on commit f2d23cf
(the `signoff run` of `signoff/ladder.toml`, `signoff/driver.toml`, `signoff/bias.toml`,
`signoff/trim.toml` and `signoff/farspan.toml` that it makes), unless a row says otherwise. The
commits after it change documents, the generated datasheet table, the calibration plot and the
comment of one planted fault, and commit 1bf6cd4 changes how the comparator bench takes the
extremes of its control-pin figures and the order in which the model and agree benches resolve an
include, but no circuit, layout or logic. The ladder, trims, bias and leg drivers are simulated
from their extracted layouts (capacitance only) in every bench that contains them. The buffer,
feedback network and comparator are schematics, which signoff's table calls "schematic" for the
whole run. In the whole and comparator benches every sequencer output that enters the core is
driven by a sky130_fd_sc_hd__buf_2, as the routed logic drives it. One LSB is 244 uV on the 1.0 V
span and 122 uV on the 0.5 V span.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| INL at the sampled codes, nominal (function_tt) | within 1 LSB | +0.101 LSB | | | transistors, drawn cells extracted | met |
| INL at the sampled codes, 2 mismatch samples (function) | within 1 LSB | -0.181, +0.257 | -0.215, -0.172 | -0.363, +0.303 | transistors, drawn cells extracted | met |
| DNL at the four MSB transitions, 2 mismatch samples (dnl_msb) | within 0.5 LSB | +0.189, -0.250 | -0.183, +0.212 | -0.315, -0.306 | transistors, drawn cells extracted | met |
| INL on the 0.5 V span after a span change, 2 samples (inl_0v5) | within 1 LSB | -0.097, +0.232 | -0.205, -0.180 | -0.074, +0.206 | transistors, drawn cells extracted | met |
| Offset after calibration, 2 samples (offset_calibrated) | within 3 mV | -0.707, +0.388 mV | -0.684, +0.331 mV | -1.030, +0.356 mV | transistors, drawn cells extracted | met |
| Cycles from reset release to DONE (done) | at most 128 | 128 | 128 | 128 | transistors and RTL | met |
| Supply current, calibrated, code 4095 (idd) | at most 400 uA | 273.2, 270.2 uA | | | transistors, drawn cells extracted | met |
| AZ and FAST pins asserted, whole circuit, 2 samples (control_high_whole) | at least 0.9 VDD | 1.000 | 1.000 | 1.000 | transistors, drawn cells extracted | met |
| AZ and FAST pins released, whole circuit, 2 samples (control_low_whole) | at most 0.1 VDD | below 1e-8 | below 1e-8 | below 1e-6 | transistors, drawn cells extracted | met |
| Output noise, 10 Hz to 100 kHz, mid-scale (noise) | at most 50 uV | 12.9 uV | 11.3 uV | 14.5 uV | transistors, drawn cells extracted | met, and the 30 uV stretch |
| 64-LSB step settling, 1.0 V span (settle_1v0) | at most 3 us | 0.38 us | 0.50 us | 0.30 us | transistors, drawn cells extracted | met |
| 64-LSB step settling, 0.5 V span (settle_0v5) | at most 3 us | 0.26 us | 0.33 us | 0.20 us | transistors, drawn cells extracted | met |
| 64-LSB step settling, calibration state (settle_cal) | at most 3 us | 0.39 us | 0.51 us | 0.32 us | transistors, drawn cells extracted | met |
| Buffer phase margin, 1.0 V span (pm_1v0) | at least 55 deg | 88.0 deg | 90.8 deg | 83.5 deg | schematic | met |
| Buffer phase margin, 0.5 V span (pm_0v5) | at least 55 deg | 80.7 deg | 83.3 deg | 73.7 deg | schematic | met |
| Buffer phase margin, calibration state (pm_cal) | at least 55 deg | 70.0 deg | 77.8 deg | 64.8 deg | schematic | met |
| Auto-zero loop phase margin, worst stage (comparator_az_pm) | at least 60 deg | 92.2 deg | 75.7 deg | 93.1 deg | schematic, bias extracted | met |
| V-to-I loop phase margin (bias_vi_pm) | at least 60 deg | 72.8 deg | 70.7 deg | 72.9 deg | extracted layout | met |
| Decision noise, `.noise` estimate (decision_noise) | at most 24 uV | 19.8 uV | 16.9 uV | | schematic, bias extracted | met |
| Decision noise at ff_hot, `.noise` estimate (decision_noise_ff_hot) | at most 24 uV | | | 24.3 uV | schematic, bias extracted | out of reach after three recorded runs, pending |
| Comparator static error after auto-zero (comparator_offset) | within 0.08 LSB | +0.005 LSB | +0.016 LSB | +0.010 LSB | schematic, bias extracted | met |
| Second decision after a 4 LSB trial step (comparator_memory) | within 0.08 LSB | +0.001 LSB | +0.006 LSB | +0.011 LSB | schematic, bias extracted | met |
| AZ and FAST pins asserted, comparator bench (control_high) | at least 0.9 VDD | 1.000 | 1.000 | 1.000 | schematic, bias extracted | met |
| AZ and FAST pins released, comparator bench (control_low) | at most 0.1 VDD | below 1e-8 | below 1e-8 | below 1e-6 | schematic, bias extracted | met |
| Switch gate edges at the release of AZ and FAST (control_edge) | at most 20 ns | 1.12 ns | 1.71 ns | 0.99 ns | schematic, bias extracted | met |
| VOUT white noise density in calibration (calibration_noise_white) | at most 40 nV/rtHz | 32.5 | 28.4 | 38.2 | transistors, drawn cells extracted | met |
| VOUT noise density at 1 kHz in calibration (calibration_noise_flicker) | at most 100 nV/rtHz | 85.1 | 75.0 | 90.8 | transistors, drawn cells extracted | met |
| Switch on-resistance difference (switch_ron_difference) | at most 2 ohm | 0.62 ohm | 1.68 ohm | 1.67 ohm | extracted layout | met |
| Terminating leg's step (term_lsb) | 1 +- 0.05 LSB | 1.000 | 1.000 | 1.001 | extracted layout | met |
| Driver dead time with the ladder (dead_time) | at least 1 ns | 3.01 ns | 4.51 ns | 2.42 ns | extracted layout | met |
| Trim step (trim_step) | 0.45 to 0.55 LSB | 0.497 | 0.501 | 0.496 | extracted layout | met |
| Widest trim gap (trim_gap) | at most 0.6 LSB | 0.499 | 0.501 | 0.497 | extracted layout | met |
| Half cell (half_cell) | 0.25 +- 0.03 LSB | 0.249 | 0.251 | 0.248 | extracted layout | met |
| Buffer chord deviation (chord_deviation) | at most 0.1 LSB | 0.007 | 0.003 | 0.026 | schematic | met |
| Buffer tail headroom, 0.51 V inputs (tail_headroom) | at least 100 mV | 479 mV | 129 mV | 883 mV | schematic | met |
| INL after calibration, 200 draws (inl_model) | within 1 LSB | -0.443 to +0.429 LSB | | | model, drawn cells extracted | met, and the 0.5 LSB stretch |
| INL after calibration, 4 draws a corner (inl_model_corners) | within 1 LSB | | -0.342 to +0.138 LSB over both corners | | model | met |
| MSB transitions within 0.5 LSB with decision noise, 200 draws (dnl_msb_yield) | mean at least 0.99 | 1.000 | | | model | met |
| The same at ff_hot, 100 draws (dnl_msb_yield_ff_hot) | mean at least 0.99 | | | 0.990 | model | met, at its limit |
| Model against transistors, MSB DNL, same draw (model_agreement) | at most 0.25 LSB | 0.058, 0.058 LSB | | | model and transistors | met |
| Sequencer bench failures (sequencer_bench) | 0 | 0 of 11 cases | | | RTL in Icarus | met |
| Unknown outputs up to DONE plus a cycle (sequencer_reset) | 0 | 0 | | | RTL in Icarus | met |
| Routing violations of the stock flow (flow_routing) | 0 | 0 | | | sky130hd | met |
| Setup slack, slow and fast libraries, 5 % derate (flow_setup) | at least 0 | 597.5 ns | | | sky130hd | met |
| Hold slack, slow and fast libraries, 5 % derate (flow_hold) | at least 0 | 0.153 ns | | | sky130hd | met |

Each drawn cell's own configuration ended SIGNOFF PASS in the same run, with Magic and KLayout DRC
clean, LVS matched and both entries of its planted layout fault caught:

| Cell | Size | Wiring capacitance | Row on the extracted cell alone | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| farspan_ladder | 572.2 x 377.7 um, 216,135 um2 | 5,385 fF | term_lsb, 1 +- 0.05 LSB | 1.0044 | 1.0068 | 1.0044 |
| farspan_trim | 117.4 x 162.1 um, 19,023 um2 | 3,026 fF | gap_steps, at most 1.2 steps | 1.000 | 1.000 | 1.000 |
| | | | half_steps, 0.44 to 0.56 steps | 0.5001 | 0.5001 | 0.5003 |
| farspan_bias | 99.7 x 185.9 um, 18,529 um2 | 514 fF | vi_pm, at least 60 deg | 72.8 | 70.7 | 72.9 |
| farspan_driver | 20.5 x 7.5 um, 153 um2 | 36 fF | dead_time, at least 1 ns | 2.97 ns | 4.48 ns | 2.39 ns |

The ladder script's nodal solve of the drawn values (poly, every stub, via and track, the switch)
gives each bit's weight error within 0.0016 LSB on bits 0 to 7 and -0.010 to +0.007 LSB on bits 8
to 11 at 27 C and 125 C, and 0.0129 ohm shared inside the cell on each rail at 125 C; the trunk
estimate in `farspan_core` adds 0.0124 ohm at 125 C. No metal above met1 lies over any unit. The
extraction is capacitance only, so the benches see the drawn unit lengths without the wire that
they compensate: the ladder bench's INL before calibration reads 0.144, -0.198 and 0.280 LSB at
tt, ss_cold and ff_hot against 0.110 and 0.195 LSB in the script's solve without wire at tt and
125 C.

The trim codes at tt nominal are 0 for every bit. Over the six mismatch samples they run from 0 to
+1 steps on bits 9 and 10 and +1 to +3 on bit 11, with bit 8 at 0, except ff_hot sample 1, which
ends at -1, -1, -1 and -3 steps. Its four negative trims shift the codes by 32, and its offset after
calibration is -1.03 mV. That sample missed dnl_msb (+0.797 LSB) in the run of commit 5e8de08, when
the comparator's AZ and FAST buffers still formed latches with their pins and the filter still
carried part of each trial into the strobe. The whole bench integrates at a reltol of 4e-3 and an
xtrtol of 30, at which an earlier run of that sample showed the StrongARM latch resolving against
its own input. The bench does not count such decisions yet, so a passing draw can still rest on
one.

The model's 200 draws at tt give an INL before calibration of -1.349 to +1.016 LSB and MSB
transitions within 0.5 LSB in every draw. At ff_hot one of 100 draws has an MSB transition beyond
0.5 LSB. The 304 draws took 10.6 s of CPU on average (8.1 to 18.4 s), 54 CPU-minutes in all, most
of it the trim deck's two operating points of the four extracted trims. The agree bench gave
dnl_diff_lsb 0.058 and 0.058 (limit 0.25) in its two draws, with the ladder unit and the
comparator resistor equal on both sides (10019.6 and 300754 ohm, 10016.6 and 300936 ohm). The
model's own search ended at the transistor run's trim codes in the first draw and up to 2 steps
from them in the second.

A second `make crossings` after the repairs (commit d6fea1e) was stopped before it finished: the
loop bench gave a chord deviation of at most 0.029 LSB at all eight crossings and the comparator a
decision noise of 23.7 uV at the ss_hot crossings, while the ladder, trim, bias and step benches
and the comparator at the ff_hot crossings were not rerun (`doc/crossings.rst`,
`signoff/pending`). The comparator's control buffers and the filter bypass came after that run, so
none of its comparator figures is current.

Reported without a limit: untrimmed offset -0.707 and +0.388 mV and gain error -0.120 and
-0.084 % in the two tt samples, comparator input noise 14.2, 12.6 and 17.0 uV at tt, ss_cold and
ff_hot (`.noise` estimates).

The planted faults and what caught them in this run:

| Fault | Kind | Caught by |
|---|---|---|
| `tests/faults/comparator_az_switch_wide.patch` | circuit, seen by the model | inl_model_corners (-11.2 to -12.0 LSB in all eight draws, from 19 to 35 LSB of static error, every search at +15) |
| `tests/faults/buffer_miller_quarter.patch` | circuit | pm_1v0 (39.0 to 48.0 deg at the three corners) |
| `tests/faults/trim_cell4_at_cell8_size.patch` | layout, seen by the model | inl_model_corners (-1.189 LSB at ff_hot sample 1) |
| `tests/faults/trim_half_cell_full_unit.patch` | layout | trim.toml half_steps and LVS |
| `tests/faults/term_leg_on_next_node.patch` | layout | ladder.toml term_lsb and LVS |
| `tests/faults/bias_mim_top_plate_open.patch` | layout | bias.toml vi_pm and LVS |
| `tests/faults/driver_delay_short_channel.patch` | layout | driver.toml dead_time and LVS |
| `tests/faults/sequencer_own_bit_twos_complement.patch` | logic | sequencer_bench (10 failures) |

Times: `bash .ci/run` on a clean clone with an empty HOME and eight cores took 29 min 26 s of wall
time and 199.9 CPU-minutes (11,362 s user and 630 s system, `/usr/bin/time`) on commit f2d23cf on
an otherwise idle machine, 1,496 s of it the specification's rows of `signoff/farspan.toml`. A
second clean-clone run on commit 7a634c9, whose only bench change leaves every figure the same but
for the last printed digit of control_low at ff_hot, took 31 min 47 s of wall time and 212.6
CPU-minutes (12,089 s user and 668 s system) and ended the same way. The wall time lies at the 30
minute aim, within it in one run and over it in the other, and the CPU time is 20 to 33 minutes
over the budget of 180 CPU-minutes, so both are listed in `signoff/pending`. One whole run at
ss_cold (`signoff sim signoff/farspan.toml whole --corner ss_cold --samples 0` on the sources of
commit d2fefbd, alone on the machine) took 5 min 5 s of wall time and 5 min 5 s of CPU (300 s user,
5 s system). The 9 whole and agree runs, the 304 model draws (54 CPU-minutes) and the block benches
make up most of CI's CPU time.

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
