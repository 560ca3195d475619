# FarSpanRefDac

FarSpanRefDac is a 12-bit voltage-output R-2R DAC on SKY130 that calibrates its own four MSBs at
start-up. It sets the feedback reference of buck and LDO controllers, so its figures are static
accuracy and low-frequency noise. A res_high_po ladder divides a 0.5 V reference, a two-stage Miller
buffer drives the output at gain 2 (1.0 V span) or gain 1 (0.5 V span), and four signed 5-bit
current trims correct the weights of bits 8 to 11. An auto-zeroed comparator at the output and a
SystemVerilog sequencer find the trim codes by successive approximation in 98 clock cycles.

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

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. Only a run that
ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. `signoff/farspan.limits.toml` is an unchanged copy of the locked
limits, and `signoff/farspan.toml` adds the cells, benches and the planted fault.

## Running

Two commands do all of the set-up on a fresh machine (they install the Python packages of
`requirements.txt` first):

| Command | What it does |
|---|---|
| `make whole` | the whole circuit at the typical corner: calibration, then the sampled codes; prints the DONE cycle, the trim codes, the MSB DNL and the INL |
| `make test` | the measurement tests (pytest), then `signoff run signoff/farspan.toml` on every bench, corner and planted fault |

`.ci/run` installs what the tests use, prints `signoff/pending` and runs `make test`. Other targets:
`make tables` builds the gm/ID and inverter delay tables in `build/tables` from ngspice sweeps of the
kit's devices, and `make rtl` compiles the sequencer for the whole-circuit bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `farspan_core`, which connects them |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, one a bench, and the d_cosim wrapper of the whole-circuit bench |
| `python/farspan/` | the gm/ID tables and the INL and DNL extractor |
| `tests/` | tests of the measurement code, and the planted fault |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the design review table and the failure log |
