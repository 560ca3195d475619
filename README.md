# FarSpanRefDac

FarSpanRefDac is a 12-bit voltage-output R-2R DAC on SKY130 that calibrates its own four MSBs at
start-up. It sets the feedback reference of buck and LDO controllers, so its figures are static
accuracy and low-frequency noise. A res_high_po ladder divides a 0.5 V reference, a two-stage Miller
buffer drives the output at gain 2 (1.0 V span) or gain 1 (0.5 V span), and four signed 5-bit
current trims correct the weights of bits 8 to 11. An auto-zeroed comparator at the output and a
SystemVerilog sequencer find the trim codes by successive approximation in 122 clock cycles.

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
| RST_N | input | low holds the sequencer in reset, the rising edge starts calibration |
| SPAN | input | 1 selects the 1.0 V span (gain 2), 0 the 0.5 V span |
| CODE[11:0] | input | registered on the rising CLK edge once DONE is high |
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
| Reset release, start | 2 | off |
| Fast settling of each bit (auto-zero code) | 2 | AZ and FAST asserted, filter resistor bypassed |
| Slow settling | 3 | AZ asserted, filter at its own time constant |
| Each of 5 decisions (judge code, trial code changed at the start) | 5 | AZ released and held, STROBE in the second half of the last cycle |
| Four bits, 4 x (2 + 3 + 5 x 5) | 120 | |
| DONE asserted on cycle | 122 | |

The 16-cell of the bit under calibration is steered in offset binary during its own calibration:
it injects while the bit is off and follows the sign bit of the trial code while the bit is on.
The difference between the judge and auto-zero injections is then exactly t steps for every trial
code, so the held level does not depend on the trial. Every other bit keeps the two's complement
steering (the 16-cell injects while the bit is off only for negative codes), whose on-minus-off
difference is the same t steps, so the codes found serve normal operation on both spans.

BLANK opens the comparator's input gate for the first half cycle of a bit's first decision, which
keeps the glitch of the ladder's step into the judge code out of the filter.

## Results

Every figure below comes from the schematic netlists (no block is drawn yet) and from
`signoff sim` runs made on 2026-12-20 with the sources of this commit: the whole-circuit rows from
`signoff sim signoff/farspan.toml whole` (the typical corner alone, and two mismatch samples at each
corner), the block rows from `signoff sim signoff/farspan.toml ladder loop bias trim comparator
noise step` at tt, ss_cold and ff_hot. `signoff run` in CI makes the same runs. One LSB is 244 uV
on the 1.0 V span.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| INL at the sampled codes, nominal (function_tt) | within 1 LSB | +0.07 LSB | | | met |
| INL at the sampled codes, 2 mismatch samples (function) | within 1 LSB | -0.28, +0.24 | -0.23, -0.46 | +0.28, -0.19 | met |
| DNL at the four MSB transitions, 2 mismatch samples (dnl_msb) | within 0.5 LSB | -0.29, -0.36 (+0.07 nominal) | -0.21, -0.43 | +0.25, -0.17 | met |
| Cycles from reset release to DONE (done) | at most 128 | 122 | 122 | 122 | met |
| Supply current, calibrated, code 4095 (idd) | at most 400 uA | 204, 198 uA | | | met |
| Output noise, 10 Hz to 100 kHz, mid-scale (noise) | at most 50 uV | 20.9 uV | 18.1 uV | 23.6 uV | met, and the 30 uV stretch |
| 64-LSB step settling, 1.0 V span (settle_1v0) | at most 3 us | 0.45 us | 0.43 us | 0.40 us | met |
| 64-LSB step settling, 0.5 V span (settle_0v5) | at most 3 us | 0.25 us | 0.29 us | 0.20 us | met |
| Buffer phase margin, 1.0 V span (pm_1v0) | at least 55 deg | 86.3 deg | 87.7 deg | 83.8 deg | met |
| Buffer phase margin, 0.5 V span (pm_0v5) | at least 55 deg | 83.1 deg | 85.5 deg | 78.7 deg | met |
| Auto-zero loop phase margin (comparator_az_pm) | at least 60 deg | 92.4 deg | 75.7 deg | 93.4 deg | met |
| V-to-I loop phase margin (bias_vi_pm) | at least 60 deg | 75.9 deg | 74.1 deg | 75.7 deg | met |
| Decision noise, `.noise` estimate (decision_noise) | at most 24 uV | 28.3 uV | 23.5 uV | 34.9 uV | missed at tt and ff_hot, pending |
| Switch on-resistance difference (switch_ron_difference) | at most 2 ohm | 0.62 ohm | 1.65 ohm | 1.67 ohm | met |
| Driver dead time (dead_time) | at least 1 ns | 2.27 ns | 3.28 ns | 1.86 ns | met |
| Trim step (trim_step) | 0.45 to 0.55 LSB | 0.498 LSB | 0.502 LSB | 0.496 LSB | met |
| Widest trim gap (trim_gap) | at most 0.6 LSB | 0.500 LSB | 0.502 LSB | 0.498 LSB | met |
| Buffer chord deviation (chord_deviation) | at most 0.1 LSB | 0.012 LSB | 0.006 LSB | 0.032 LSB | met |
| Buffer tail headroom, 0.51 V inputs (tail_headroom) | at least 100 mV | 534 mV | 171 mV | 951 mV | met |
| Comparator static error after auto-zero (comparator_offset) | within 0.08 LSB | +0.017 LSB | +0.049 LSB | +0.009 LSB | met |

The calibration path (comparator, sequencer and phase timing) is the held auto-zero design of
this commit. Its rows were rerun with it: the comparator rows at the three corners, the whole
bench at the three corners without mismatch, and its two mismatch samples at tt.

| Whole bench, held auto-zero | tt | ss_cold | ff_hot | tt, sample 1 | tt, sample 2 |
|---|---|---|---|---|---|
| DONE cycle | 122 | 122 | 122 | 122 | 122 |
| Trim codes, bits 8 to 11 (steps) | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, -1, -5 | 0, 0, +1, +1 |
| Worst MSB DNL (dnl_msb_lsb) | +0.068 LSB | -0.031 LSB | -0.079 LSB | -0.276 LSB | +0.147 LSB |
| INL at the sampled codes (inl_pts_lsb) | +0.072 LSB | -0.138 LSB | +0.172 LSB | -0.154 LSB | -0.185 LSB |
| Supply current at code 4095 | 203.4 uA | 191.5 uA | 231.7 uA | 203.6 uA | 197.9 uA |

The mismatch samples at ss_cold and ff_hot and the block rows of the ladder, buffer and trims come
from the first cut and were not rerun. With this design a whole run takes 7 to 9 minutes on one
core with other jobs beside it, and the comparator bench about 7 minutes a corner, because it
runs 15 transients of 59 us for the static error.

The decision noise is a `.noise` estimate with the present buffer, whose white density at VOUT
during calibration is 48, 41 and 58 nV/rtHz at tt, ss_cold and ff_hot (154, 136 and 164 nV/rtHz
at 1 kHz). The comparator's own part is 15.0, 13.6 and 17.4 uV, so the row is met once VOUT
carries about 38 nV/rtHz at tt and 32 nV/rtHz at ff_hot, with its flicker noise lowered in the
same ratio.

Reported without a limit: output offset -0.05 mV and gain error -0.10 % at tt nominal (untrimmed;
1.35 and -0.03 mV, -0.012 and +0.040 % in the two tt mismatch samples), comparator input noise
15.0 uV at tt (a `.noise` estimate). The trim codes at tt nominal are 0 for bits 8 to 11; over the
six mismatch samples bit 11 takes -4 to +1 steps. The supply current at ss_cold is 186 to 192 uA
and at ff_hot 225 to 231 uA (the row is held at tt only).

One whole-circuit run at tt takes 7 to 10 minutes on one core: `make whole` took 6 min 47 s on an
otherwise idle machine with the sources of this commit, and the first complete run (98 cycles of
calibration, other jobs beside it) took 9 min 50 s. With 118 cycles, the seven runs of the whole bench side by
side on eight cores took 9 min 55 s of wall time and 63 min of CPU. The
logic's own supply current is not in the transistor runs, because the sequencer runs in Icarus
through d_cosim.

`bash .ci/run` on a clean clone with eight cores took 20 min 45 s on 2026-12-20 (the tables and the
sequencer build, the 14 tests, then `signoff run`: 590 s for the specification rows, 531 s for the
planted fault). It ended SIGNOFF OPEN, with every failing item in `signoff/pending`.

The planted fault `tests/faults/swapped_terminating_leg.patch` wires the terminating leg's driver
with its outputs swapped, so every MSB is calibrated against a reference one LSB short. In that run
it moved function_tt to 3.38 LSB, and was caught.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. Only a run that
ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. `signoff/farspan.limits.toml` is an unchanged copy of the locked
limits, and `signoff/farspan.toml` adds the cells, benches, project rows and the planted circuit
fault. `signoff/ladder.toml` is the drawn ladder's own configuration (kind analog): Magic and
KLayout DRC, netgen LVS, capacitance extraction, its term_lsb row on the extracted ladder with gates
driven from 1 ns sources, and the planted layout fault.

## Running

Two commands do all of the set-up on a fresh machine (they install the Python packages of
`requirements.txt` first):

| Command | What it does |
|---|---|
| `make whole` | the whole circuit at the typical corner: calibration, then the sampled codes on both spans; prints the DONE cycle, the trim codes, the MSB DNL and both INL figures |
| `make test` | the measurement tests (pytest), then `signoff run` of `signoff/ladder.toml` and `signoff/farspan.toml` on every bench, corner and planted fault |

`.ci/run` installs what the tests use, prints `signoff/pending` and runs `make test`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the ladder into `build/layout/farspan_ladder.gds` and prints each branch's and rail's resistance |
| `make picture` | `doc/farspan_ladder.png` from that GDS |
| `make crossings` | each block's shortest bench at the eight crossings of `crossings/farspan_crossings.toml`, outside CI; writes `doc/crossings_figures.rst` |
| `make tables` | the gm/ID and inverter delay tables in `build/tables` from ngspice sweeps of the kit's devices |
| `make rtl` | compiles the sequencer for the whole-circuit bench |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `farspan_core`, which connects them |
| `layout/` | the gdstk script that draws `farspan_ladder`, and the script of its picture |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, one a bench, and the d_cosim wrapper of the whole-circuit bench |
| `python/farspan/` | the gm/ID tables, the INL and DNL extractor and the crossing tables |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `crossings/` | the crossing corners, a configuration that CI does not run |
| `doc/` | the design review, the failure log, the crossings and the ladder's picture |
