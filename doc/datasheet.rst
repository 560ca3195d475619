FarSpanRefDac datasheet
=======================

FarSpanRefDac is a 12-bit voltage-output DAC on SKY130 for the feedback reference of buck and LDO
controllers. A res_high_po R-2R ladder divides an external reference, and a two-stage Miller
buffer drives VOUT at gain 2 (1.0 V span) or gain 1 (0.5 V span). At start-up the IP calibrates
the weights of its four MSBs (bits 8 to 11) with four signed 5-bit current trims, an auto-zeroed
comparator at VOUT and a SystemVerilog sequencer. The trim codes found at gain 2 serve both spans,
because the buffer gain leaves the ladder weights unchanged.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Function
   * - ``farspan_ladder``
     - 12 legs and a switched terminating leg of res_high_po units, each leg switched to VREF or
       VREFN by an nfet_01v8 pair. The only block with a layout.
   * - ``farspan_driver``
     - Break-before-make gate driver of one leg, 13 instances
   * - ``farspan_trim``
     - Signed 5-bit cascoded pfet_01v8 current trim with a half cell, on node 8, 9, 10 and 11
   * - ``farspan_buffer``, ``farspan_feedback``
     - Two-stage Miller op-amp with a pfet_01v8 input pair, and its res_high_po feedback divider
       with the span switch
   * - ``farspan_comparator``
     - Low-pass filter from VOUT, auto-zeroed preamplifier on cap_mim_m3_1 and StrongARM latch,
       biased only while calibrating
   * - ``farspan_bias``
     - Mirrors from IBIAS, and the V-to-I loop that sets the trim unit currents from VREF across a
       replica of the ladder unit
   * - ``farspan_sequencer``
     - Calibration state machine, successive-approximation registers, trim steering and the CODE
       register

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VREF
     - input
     - 0.5 V reference. The ladder draws a code-dependent current from it, so its source impedance
       must be at most 0.1 ohm.
   * - VREFN
     - input
     - Ladder ground, returned to the reference ground apart from VSS. The ladder returns a
       code-dependent current through it, so its source impedance must be at most 0.1 ohm, as for
       VREF.
   * - IBIAS
     - input
     - 10 uA into the pin, which sinks it through an nfet diode
   * - CLK
     - input
     - 500 kHz clock of the sequencer, needed in normal operation too
   * - RST_N
     - input
     - Asynchronous reset, active low, asserted at once. Its release passes a two-flop
       synchroniser on CLK and then starts calibration.
   * - SPAN
     - input
     - 1 selects the 1.0 V span (gain 2), 0 the 0.5 V span (gain 1). Ignored until DONE is high.
   * - CODE[11:0]
     - input
     - Output code, registered on every rising CLK edge once DONE is high (see Normal operation)
   * - DONE
     - output
     - High from the end of calibration until the next reset
   * - VOUT
     - output
     - Buffered output, specified into 10 pF in parallel with 20 kohm to VSS

Normal operation
----------------

Once DONE is high, each rising edge of CLK registers CODE, and the ladder switches to it at that
edge, less 8 codes for each negative trim code. Over codes 256 to 4095, the range of the INL
figures, VOUT is CODE times one LSB, plus the offset and gain error listed under the reported
figures. Below that, the buffer's output stage does not reach VSS into the 20 kohm load, and the
lowest codes give about the same output.
One LSB is 1.0 V / 4096 (244 uV) on the 1.0 V span and 0.5 V / 4096 (122 uV) on the 0.5 V span.
SPAN sets the buffer gain directly while DONE is high, and can change at any time.

Calibrated bits carry their trim in two's complement. Cells 1 to 8 of a bit's trim inject while
the bit is on, and its 16-cell injects while the bit is off if the code is negative. The
difference between the bit's on and off states is therefore exactly its code in 0.5 LSB steps, and
a negative code adds a constant 16 steps, 8 LSB, at every code. The 8 codes taken off for each
negative trim give that offset back. With n negative trims (0 to 4), codes 0 to 8n give the output
of code 8n, and the MSB transitions lie 8n codes above codes 256, 512, 1024 and 2048. The comparator's preamplifier is unbiased and its
filter is disconnected from VOUT while DONE is high.

Calibration
-----------

The rising edge of RST_N starts calibration, which always runs at gain 2 and takes bit 8, then 9,
10 and 11. For bit k the auto-zero code sets bits 0 to k-1 and the terminating leg, which adds one
LSB, so that the ladder holds the weight that bit k should have. The judge code sets bit k alone.
A successive-approximation search over the trim code t from -16 to +15 (steps of 0.5 LSB) keeps the
largest code whose judge output is not above the auto-zero output. A half cell of 0.25 LSB injects
during the auto-zero phase, which centres the residual of each bit in (-0.25, +0.25] LSB. Trims of
bits already calibrated stay applied in both phases.

The comparator auto-zeros once per bit on the output of the auto-zero code and holds that level
over the five decisions of the bit. The 16-cell of the bit under calibration is steered in offset
binary (injecting while the bit is off, and with the sign bit while it is on), so that the judge
output minus the held level is exactly t steps for every trial code.

.. list-table:: Calibration sequence
   :header-rows: 1

   * - Phase
     - CLK cycles
     - Ladder code
     - Comparator controls
   * - Reset synchroniser
     - 2
     - auto-zero code of bit 8
     - off
   * - Start of the first bit
     - 2
     - auto-zero code of bit 8
     - CALEN from the second cycle until DONE
   * - Fast settling of bit k
     - 2
     - auto-zero code of bit k
     - AZ and FAST, filter resistor bypassed
   * - Slow settling of bit k
     - 4
     - auto-zero code of bit k
     - AZ
   * - Each of 5 decisions of bit k
     - 5
     - bit k alone, with the trial code
     - FAST in the first half cycle of decisions 2 to 5, STROBE in the second half of the last
       cycle
   * - Four bits, 4 x (2 + 4 + 5 x 5)
     - 124
     -
     -
   * - DONE asserted on cycle
     - 128
     -
     -

BLANK opens the comparator's input gate for the first half cycle of each bit's first decision,
which keeps the glitch of the ladder's step into the judge code out of the filter. FAST bypasses
the filter resistor for the first half cycle of decisions 2 to 5, so the filter starts each of them
from its own trial level instead of carrying part of the previous trial into the strobe. While
RST_N is low the ladder already holds the auto-zero code of bit 8, so the buffer starts near that
level.

A new calibration starts whenever RST_N rises again, and VOUT follows the calibration codes until
DONE is high. A change of SPAN moves VOUT by up to half of full scale, which takes longer than a
code step. The whole-circuit run measures VOUT 6.8 us after its span change and does not
characterise a shorter wait.

Electrical characteristics
--------------------------

The IP operates from -40 C to 125 C. The figures are simulated at three corners, which take the
ends of the supply and temperature ranges with the passives skewed along with the transistors.
The opposite skews are recorded in the Crossings document. Every run feeds VREF through the
largest source impedance that the pin allows, IBIAS from a current source with 10 Mohm and 1 pF in
parallel, and CLK as a 0 to VDD pulse with 10 ns edges through 200 ohm, and loads VOUT as the pin
table gives. The whole-circuit, step, noise and ladder runs also return VREFN through 0.1 ohm,
the largest source impedance that its pin allows. In the whole-circuit and comparator runs every
sequencer output that enters the core is driven by a sky130_fd_sc_hd__buf_2, as the routed logic
drives it. Mismatch samples use fixed seeds.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low

The source column says what each figure is simulated on. "Extracted layout" marks a bench that
contains one of the drawn cells (the ladder, trims, bias and leg drivers), which are simulated from
their extracted layouts (capacitance only), with the buffer, feedback network and comparator as
schematics that carry junction areas and estimated wire loads. "Schematic" marks a bench whose
blocks are all schematics apart from the bias. "Model" marks the real-number SystemVerilog model, whose parameters
come from block simulations at the same corner. Samples are listed where there are at most three,
and given as their range otherwise. A row marked pending is listed with its reason in
``signoff/pending``. The sequencer runs in Icarus through d_cosim in the whole-circuit runs, so its
own supply current is not part of any supply current figure.

.. include:: datasheet_table.rst

Reported figures
----------------

The rows without a limit are reported as the specification asks. The INL before calibration is the
model's, over the same draws and fit as its calibrated INL. The output offset and gain error are
those of the calibrated whole circuit on the 1.0 V span, which has no trim for either. The offset
is the line through codes 256 and 4095 at code 0, and the gain error is that line's slope against
1.0 V / 4096. The comparator noise is referred to the comparator's input. ngspice has no periodic
noise analysis and its devices are silent in transient, so the noise of the clocked comparator,
and its decision noise among the rows with a limit, are estimates from ``.noise`` in its auto-zero
and judge states.

The ladder, trims, bias and leg drivers are drawn, and their area is their drawn cell. The other
blocks have no layout yet, so their area is an estimate, the sum of the bodies of their transistors (W x L x m), resistors and capacitors from
their SPICE files, without spacing, wells or wiring. The ratio of each drawn cell to its own
device bodies, below the table, shows how far such a sum falls short of a layout. The
cap_mim_m3_1 capacitors lie between metal 3 and metal 4, so they can sit above other devices.

.. include:: datasheet_area.rst

Curves
------

.. include:: plots/linearity.rst

.. include:: plots/calibration.rst

.. include:: plots/step.rst

.. include:: plots/noise.rst

.. figure:: farspan_ladder.png
   :alt: Drawn ladder with its switches and dummies

   The drawn ladder, two mirrored half rows of units with dummies, the switches beside their legs
   and the VREF and VREFN pads in the central aisle. Drawn by ``make picture`` from the GDS of
   ``make layout`` on 2026-12-21.

.. figure:: farspan_trim.png
   :alt: Drawn trim DAC

   The drawn trim DAC, its half units in a common-centroid array inside a ring of dummies, with
   n-well taps and the switch pairs beside their cells. Drawn by ``make picture``.

.. figure:: farspan_bias.png
   :alt: Drawn bias

   The drawn bias: the ITR mirrors interdigitated with dummies, the V-to-I pair common-centroid,
   the replica resistor as two ladder units and the MIM capacitor. Drawn by ``make picture``.

.. figure:: farspan_driver.png
   :alt: Drawn leg driver

   The drawn leg driver, the cell of the 13 instances. Drawn by ``make picture``.
