Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below was shown with a failing case, and the plan
was changed before any circuit was drawn. A second reading of the plan added three cases (R1 to R3),
which were checked against the first circuits. No limit of the specification was eased.

The last column says which bench or run covers the finding. "Later" marks a part that is not built
yet; each such part has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each decision compares two samples of VOUT. At 125 C the output noise over the closed-loop
       bandwidth and the kT/C of a small input capacitor put about 0.3 LSB rms on a decision, and a
       bit-true search then leaves nearly half the parts with an MSB transition beyond 0.5 LSB.
       Transient runs are noiseless, so no row would see it.
     - serious
     - A decision noise budget of 0.1 LSB rms (24 uV at the 1.0 V span), met with a res_high_po
       low-pass and a large input capacitor on the comparator, and two-cycle phases.
     - ``comparator`` bench, ``decision_noise_uv`` at every corner (a ``.noise`` estimate). The
       model applies it per decision (later).
   * - 2
     - A trim step mirrored from the fixed IBIAS follows the poly sheet resistance, so it is 0.41 LSB
       at ff_hot and 0.61 LSB at ss_cold, and the residual at ss_cold reaches -0.76 LSB with the
       comparator's error.
     - serious
     - Trim unit currents come from VREF across a res_high_po replica of the ladder unit (a V-to-I
       loop in ``farspan_bias``), so the step in LSB follows mirror ratios only.
     - ``trim`` bench (``step_lsb``, ``worst_gap_lsb``) and ``bias`` bench (``vi_pm_deg``) at every
       corner; ``whole.dnl_msb_lsb``.
   * - 3
     - With 0.5 V on both buffer inputs at ss_cold, a pfet input pair at moderate current density
       leaves under 0.1 V for the tail, and the first stage starves above about code 3500.
     - serious
     - The input pair runs in deep weak inversion with its n-well tied to its common source, and the
       tail must keep at least 0.1 V with 0.51 V inputs at ss_cold.
     - ``loop`` bench, ``tail_vsd_mv`` at every corner; ``whole.inl_pts_lsb`` at code 4095.
   * - 4
     - The buffer load takes 4.7 uA at code 256 and 78 uA at code 4095. A simple first stage with a
       starved output branch swings the loop gain by 10 dB over the codes and bows the INL by up to
       1.6 LSB.
     - serious
     - A folded-cascode first stage for about 70 dB, and about 130 uA in the output branch. The
       budget line is the closed-loop chord deviation, at most 0.1 LSB.
     - ``loop`` bench, ``chord_dev_lsb`` at every corner; ``whole.inl_pts_lsb``.
   * - 5
     - Bit 11 is searched with the lower trims applied, so its correction carries theirs. At a unit
       sigma of 0.096 % the bit-11 trim clips in 8 % of 200-draw sets at tt and half of them at
       ff_hot.
     - serious
     - Unit mismatch of at most 0.06 % (at least 1200 um2 of body for each 5 kohm unit), so the
       bit-11 correction stays within 4.5 sigma of the trim range.
     - ``model.trim_clipped`` over 200 draws (later); sequencer bench cases at the range ends
       (later).
   * - 6
     - The VREF-side switch sits 0.5 V above its body, so its threshold is about 0.13 V higher. Sized
       at a width ratio of 1.6, its on-resistance differs from the VREFN side by 6.9 ohm at ss_cold,
       which is 0.56 LSB of switch-induced INL.
     - moderate
     - Width ratio about 2.1 and about 5 ohm on the VREFN side, so the two stay within 2 ohm at
       every corner. Dead time checked against the larger gates.
     - ``ladder`` bench (``ron_ref_ohm``, ``ron_gnd_ohm``, ``ron_diff_ohm``, ``dead_time_ns``) at
       every corner.
   * - 7
     - INL grows by 0.7 LSB for each ohm that the legs share on VREF, and a long met3 trunk is about
       1 ohm. The extraction is capacitance only, so no bench would see it.
     - moderate
     - VREF and VREFN are star-routed with at most 0.03 ohm shared.
     - The layout script computes every branch and rail from the drawn squares and cuts, prints
       them, and fails when two MSB branches differ by more than 0.1 ohm or a rail shares more
       than 0.03 ohm inside the cell. The trunk outside the cell is a 0.022 to 0.029 ohm met4
       estimate in ``farspan_core``.
   * - 8
     - The model's INL depends on the comparator's offset and noise and on the buffer's DC transfer,
       yet no bench produced them, so the model would have run with an ideal comparator and a
       constant gain.
     - moderate
     - The comparator bench prints ``offset_lsb`` and ``decision_noise_uv``, the loop bench the DC
       transfer. The model bench simulates them itself at the same corner and fails on a missing
       input.
     - ``comparator`` and ``loop`` benches now; the model bench and its missing-input test (later).
   * - 9
     - Rows with samples and no corners run only at the typical corner, so the planned rows would
       never reach ss_cold or ff_hot, and the CPU time of the calibration runs was underestimated.
     - moderate
     - The limits name all three corners on those rows, the CI budget counts every calibration run,
       and the first whole run is timed before more is added.
     - ``function``, ``dnl_msb`` and ``done`` rows at three corners; the whole-run time is recorded
       in the README.
   * - R1
     - The first auto-zero of a bit stores an output that is still settling from the previous bit's
       judge level (1024 LSB below at bit 11). With one settling cycle, 0.6 LSB is missing at the
       nominal filter time constant and 2.5 LSB with it 25 % slow, so the first decision of bit 11
       can take the wrong half.
     - serious
     - Four settling cycles before each bit. The judge phase later grew to three cycles (the
       preamplifier recovers from the ladder's step for 5 us), so calibration takes 118 cycles
       against the limit of 128.
     - ``whole.done_cycles``; ``whole.dnl_msb_lsb`` at every corner.
   * - R2
     - A decision compares two samples, so the VOUT noise through the filter counts twice, and the
       kT/C of the input capacitor at 125 C adds to it. The sum is about 40 uV against the 24 uV
       budget, which lets about 6 % of start-ups miss the MSB DNL row.
     - serious
     - The noise is computed with both samples, the filter resistor and kT/C, and the comparator's
       input capacitance and filter are sized for it within the phase timing.
     - ``comparator.decision_noise_uv`` held to 24 uV at every corner by the project's own row
       ``decision_noise``.
   * - R3
     - A shared VREF trunk of 1 ohm costs 0.7 LSB of INL and is invisible both to a
       capacitance-only extraction and to codes 2^k and 2^k - 1, which draw little reference current.
     - moderate
     - Estimated VREF and VREFN wire resistances are in the ladder netlist of every bench, and the
       whole bench also measures codes 1365 and 2730, which draw the most.
     - ``whole.inl_pts_lsb`` over 11 codes, including 1365 and 2730.

Review of the first circuit
---------------------------

The first complete circuit was read as at a design review: netlists, benches, the open items, a
clean-clone CI run, a calibration waveform at tt, other mismatch seeds and crossings that CI does
not run. Its findings were repaired as below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The closing decisions of the search carry 0.24 to 0.32 LSB of signal, while the decision
       noise is 47 uV at tt and 113 uV at ff_hot. A Monte Carlo of the five-step search with that
       noise leaves about 12 % of start-ups at tt and 66 % at ff_hot with an MSB transition beyond
       0.5 LSB. The noiseless transients show nothing.
     - serious
     - Calibration path redesigned (held auto-zero per bit, slow input filter, quieter buffer),
       with its own review below.
     - ``comparator.decision_noise_uv`` at every corner, row ``decision_noise``.
   * - C2
     - The loop bench loaded VOUT with a stale stand-in of the comparator's input network (about
       78 kohm into 10 pF) while the comparator presents about 8 kohm into 91 pF during
       calibration, and the step and noise benches had no comparator at all.
     - moderate
     - Every bench that drives VOUT instantiates ``farspan_comparator``: CALEN low for normal
       operation, CALEN high at gain 2 for calibration.
     - ``loop`` (``pm_1v0``, ``pm_0v5``, ``pm_cal``), ``step`` (``settle_cal``) and ``noise``
       benches.
   * - C3
     - Six 0 V probe sources sat inside ``farspan_comparator``, which a drawn comparator's LVS
       refuses, and the loop and bias benches read the loop gain off node ratios, 1.5 to 5.4 deg
       high against a broken loop.
     - moderate
     - Each loop breaks at a pin between two cells: the buffer's feedback network is its own cell
       (``farspan_feedback``), the V-to-I loop closes through the FB and RT pins of
       ``farspan_bias``, and each auto-zero switch of the comparator is reached through a pin.
       Every loop bench uses Tian's double injection there.
     - ``loop``, ``bias`` and ``comparator`` benches.
   * - C4
     - The half cell, which centres the search result, had no figure.
     - moderate
     - The trim bench prints ``half_lsb``.
     - Row ``half_cell``, 0.25 +- 0.03 LSB at every corner; the planted fault.
   * - C5
     - The 0.5 V span was never calibrated and measured on transistors.
     - moderate
     - After its 1.0 V codes the whole bench drops SPAN and measures codes 256, 1365, 2048, 2730
       and 4095 again, with no new calibration.
     - Row ``inl_0v5`` at every corner with two mismatch samples.
   * - C6
     - A whole run took 7 to 10 minutes on one core, and the planted fault (the terminating leg's
       driver with swapped outputs) reran a whole calibration alone (504 to 531 s). Once the
       ladder is drawn every bench simulates the extracted GDS, so a patch to the ladder's
       netlist would change nothing that is simulated.
     - moderate
     - The whole run uses KLU and looser truncation and relative tolerances, and each code is held
       for two cycles. The circuit fault moves to the half cell, which stays schematic, and is
       aimed at the short trim bench. The terminating leg on the wrong node becomes the layout
       fault, a patch to the layout script.
     - README times; ``half_cell`` and ``term_lsb`` rows under the faults check.
   * - C7
     - ``farspan_ladder`` kept a VDD port that nothing used.
     - minor
     - Its ports are exactly the nets of the drawn cell.
     - LVS of the drawn ladder.

Review of the held auto-zero calibration
----------------------------------------

The second calibration design (one auto-zero held over the five decisions of a bit, a slow input
filter, offset-binary steering of the bit under calibration, a fast settling phase and a quiet
dummy side) was reviewed before it was built by one reviewer with the specification and the new
timing and noise budget. The reviewer worked cases with small ngspice decks and numpy. The design
was changed as below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A VOUT step moves the first stage's common mode, which settles through the auto-zero switch
       and the 24 kohm loads in about 14 us at ss_cold. The settling current through the input
       capacitor drops across the filter resistor, so the filter node is 0.7 to 4.9 mV off VOUT
       at auto-zero release and every search ends at t = -16.
     - serious
     - The first stage has diode and cross-coupled loads, whose common-mode conductance is high,
       and the dummy side is a full copy of the input network from VSS, so a common-mode current
       drops the same voltage on both sides.
     - ``comparator`` bench: ``settled_level*`` (filter difference against VOUT at release) and
       ``offset_level*`` after steps of 62.5, 125 and 250 mV at every corner.
   * - H2
     - One fast cycle is too short at ss_cold: the class-A output slews into about 310 pF and
       4 mV remains at auto-zero release after a 250 mV step.
     - serious
     - Two fast cycles per bit, so DONE comes on cycle 122. The reset state holds the auto-zero
       code of bit 8. The bypass is a transmission gate without a series resistor.
     - ``whole.done_cycles``; ``comparator.offset_lsb`` at level 3 (250 mV step).
   * - H3
     - The noise sum misses the gate: the first-cut preamplifier gives 10.3 uV in the judge state
       at ff_hot against 3 uV budgeted, and its flicker noise is three times the budget.
     - serious
     - Low-threshold pfet input pair of 1000 um2 per device and first-stage gain of about 30.
       A larger input network (450 pF) was tried and taken back, because the buffer does not
       settle it within the fast phase at ss_cold.
     - ``comparator`` bench prints every term at each decision's sample spacing.
   * - H4
     - The ``.noise`` operating point drifts to leakage-set voltages at ff_hot even with
       ``.nodeset`` or 1 Tohm ties.
     - moderate
     - The bench ties each held node through 1 TH to its held voltage for the operating point
       only, and prints the held voltages against the auto-zero values.
     - ``comparator`` bench log.
   * - H5
     - Filter lag after the trial steps (0.19 LSB at decision 2 at ss_cold) and the ladder's step
       into the judge code (+0.075 LSB at the strobe of bit 11).
     - moderate
     - The input gate opens for 1 us after the ladder's step into the judge code (BLANK, first
       decision of each bit), and the lag of the five-decision sequence is counted in the static
       error.
     - ``comparator.offset_lsb`` (level 4: trial steps of 4, 2, 1 and 0.5 LSB); ``whole`` run.
   * - H6
     - The held preamplifier remembers earlier inputs through the leakage of its short auto-zero
       switches at g2 and g3 (-13.5 uV after 1 mV held for 40 us at ff_hot).
     - minor
     - Auto-zero switches of stages 2 and 3 at L = 0.5 um and 1 um.
     - ``comparator.offset_lsb`` at ff_hot, decisions 1 to 5.
   * - H7
     - With Rf = Rg = 10 kohm the buffer's output branch needs about 140 uA.
     - minor
     - The output branch carries 170 uA, which leaves about 53 uA in the output nfet at full scale
       with the bias 10 % low at ss_cold and ff_hot.
     - ``loop`` bench (``chord_dev_lsb``, ``buf_idd_fs_ua``).

Review of the design with the ladder drawn
------------------------------------------

The landed design, with the ladder drawn and the model, sequencer bench and flow in place, was read
again as at a design review: every block's netlist and bench, the ladder's layout script and GDS,
the model, the sequencer and its flow. Runs that CI does not make were added: the whole circuit at
ss_cold and at tt, 125 C, 1.98 V with another mismatch seed, every block bench at six points off
the corners, the model's yield at ff_hot over 60 draws, and mutants of the model and the RTL. The
findings and their repairs follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A bit calibrated to a negative trim code injects its 16-cell while the bit is off, so each
       negative trim adds 8 LSB (1.95 mV on the 1.0 V span) of output offset at every code. A
       draw at tt, 125 C, 1.98 V with all four trims negative gave 9.1 mV.
     - serious
     - In normal operation the sequencer applies the code less 8 for each negative trim, so the
       16-cells' offset is taken back in the ladder. Codes below 8 times the number of negative
       trims (at most 32) clamp at the output of code 0 plus that offset. The whole bench moves
       the codes of each MSB transition by the same shift and prints ``code_shift``.
     - Row ``offset_calibrated`` (within 3 mV at every corner with both draws); sequencer bench
       case ``all_negative`` (four negative trims, the code at the legs and the output).
   * - D2
     - RST_N was released asynchronously at every flop. Yosys recodes the state machine one-hot,
       and a release that reaches the IDLE and START flops on either side of a clock edge leaves
       no state set, so DONE never rises. The SDC timed RST_N as a synchronous input, which hid it.
     - serious
     - A two-flop reset synchroniser (asserted at once, released on the clock) drives every flop,
       and RST_N has no input delay in the SDC, so its release is timed at the synchroniser. DONE
       comes two cycles later.
     - Sequencer bench case ``release_phases`` (release at eight phases of the clock, the same
       count and codes from each); rows ``flow_setup`` and ``flow_hold``; row ``done``.
   * - D3
     - The drawn ladder's wire resistance was counted only in part (4.5 ohm in each MSB leg and up
       to 6.7 ohm in the lower legs, against 0.3 to 0.5 ohm taken out of the legs), without the
       series units' stubs, the node-track runs, the head stubs and metal's rise at 125 C. A
       nodal solve gave bit 11 a built-in +0.9 LSB at 27 C and +1.2 LSB at 125 C. The
       capacitance-only extraction sees none of it.
     - serious
     - The script counts every head, stub, via, track and branch, and the switch's own wiring,
       at 27 C and at 125 C (metal 1.32 times), with the poly of the kit's res_high_po_5p73 model
       and the switch's on-resistance from the ladder bench. Each leg's two branches are made
       equal, each series unit's stubs carry the wire that keeps its stage balanced at 125 C, and
       the unit lengths null the residuals at 27 C. A nodal solve prints each stage's residual and
       each bit's weight error and fails above 0.02 LSB on bits 0 to 7 and 0.1 LSB on bits 8 to
       11. Bit 11 is now -0.008 LSB at 27 C and -0.010 LSB at 125 C.
     - The layout script's nodal solve at 27 C and 125 C, which fails on a bit's weight error over
       its budget; ``make layout`` in CI.
   * - D4
     - The met5 pin pad shared 0.026 ohm of each rail inside the cell (0.034 ohm at 125 C) and the
       trunk in ``farspan_core`` 0.022 to 0.029 ohm, about 0.06 ohm against the 0.03 ohm budget,
       at 0.63 LSB of INL per shared ohm.
     - moderate
     - Half the budget each, at 125 C: the pin pads now sit in a central aisle and share
       0.0129 ohm inside the cell (0.0097 ohm at 27 C), and the trunk estimate in ``farspan_core``
       is a met4 strap of 60 by 12 um, 0.0124 ohm at 125 C. The script fails above 0.015 ohm.
     - The layout script at 125 C; the trunk lines of ``farspan_core`` and the ladder bench.
   * - D5
     - The rail routing's met3 jogs, met4 risers and met5 pads covered 6 to 84 % of the units in
       slots 25 to 47, and mirrored copies differed (ru7a 53 % against ru7b 0 %).
     - moderate
     - The rails run in the aisle and in bands beside the switches, so no metal from met2 up
       lies over any unit's body, and the head contacts cover every unit alike (li 0.09 %, met1
       0.03 %, dummies included).
     - The layout script computes each unit's covered fraction and fails unless all are alike.
   * - D6
     - Decision noise at ff_hot stayed at 25.6 uV against 24 uV, its third recorded attempt was an
       estimate, and the model's yield at ff_hot was 59 of 60 draws while CI ran the yield at tt
       only. One row covered every corner, so a regression at tt would have passed.
     - moderate
     - Three more attempts were run at ff_hot (``doc/attempts``): one more slow settling cycle
       (25.39 uV), a 13 kohm input filter with it (24.38 uV, kept) and a 200 uA preamplifier
       (24.16 uV, taken back for its 0.091 LSB static error at ss_cold). The row is split, so
       tt and ss_cold gate CI and ff_hot stands open with its best figure, and the yield row
       runs at ff_hot over 100 draws beside the one at tt.
     - Rows ``decision_noise`` (tt, ss_cold), ``decision_noise_ff_hot`` (out of reach),
       ``dnl_msb_yield`` and ``dnl_msb_yield_ff_hot``.
   * - D7
     - At ff, 125 C with the resistors high, the buffer's output nfet is in triode at code 256
       (62 mV across it, a stage gain of about 1.2) and the fold's cascode is near the edge of
       saturation at full scale. The loop gain falls to about 6,700 and 9,000 at the two ends
       against 36,000 at mid-scale, which bows the transfer by 0.13 to 0.16 LSB.
     - moderate
     - The input pair is longer (l = 0.5 um), which raises its drain resistance and the
       first stage's gain at code 256, and the fold's nfet cascodes have half their width, which
       lowers the fold nodes by 32 mV and gives the cascodes 134 mV against 87 mV of saturation
       voltage at full scale. The loop gain at 1 Hz roughly doubles at both ends, and the chord
       deviation is at most 0.029 LSB at the eight crossings. The tail headroom at ss_cold fell
       from 171 to 130 mV (limit 100 mV).
     - Row ``chord_deviation``; ``make crossings`` (``doc/crossings.rst``).
   * - D8
     - The step, noise and ladder benches tied VREFN to an ideal 0 V source, left N8 to N10
       without their trims and drove the code bits from ideal sources. The trim bench loaded each
       trim at 0.25 V only, so its compliance with N11 at 0.5 V and 1.62 V was never shown. The
       step bench measured settling against the level 3.9 us after the edge and stepped the
       calibration state while the input filter was still charging.
     - moderate
     - Step and noise run on ``farspan_core`` with the whole bench's sources (VREFN returned
       through 0.1 ohm and the trunk, code bits and controls through 200 ohm with 1 ns edges).
       The ladder bench has the trunks, the VREFN return, the trims at code 0 and the buffer's
       pair as next stages. The trim bench sweeps the node over its real range. Settling is
       measured against the mean of the last microsecond of an 8 us hold, whose drift is
       printed, and the calibration-state step starts 18 us after CALEN.
     - ``step``, ``noise``, ``ladder`` and ``trim`` benches at every corner.
   * - D9
     - Four slips made at once in the model (the rail term's sign, the factor 2 of the cross
       admittance, the sign of the buffer knot's slope, the sign of the static error) passed every
       test. The agree bench printed one resistor from both netlists and compared nothing. The
       extractor set the first code's DNL to zero, so from code 256 it never saw bit 8's
       transition. The sequencer bench never calibrated with SPAN low, and the reset test watched
       11 cycles. The model and agree benches printed "extracted ladder" on a schematic run.
     - moderate
     - Known-answer tests of the model against an independent nodal solve with both rails and
       cross terms, a buffer with offset and knots of both signs, and a static error of either
       sign. The agree bench fails when the two netlists give a ladder unit or a resistor late
       in the netlist different values. The DNL of the first fitted code is taken from the code
       below, the model bench uses the extractor, and the best fit is tested on a known bow.
       Sequencer case ``span_low``. The reset test runs to DONE and one cycle past it with DEC
       from a fixed pattern. Both benches print which cells were extracted.
     - ``tests/test_model_paths.py`` (each of the four slips fails it), ``tests/test_linearity.py``,
       ``tests/test_agree_bench.py``, ``sequencer_bench`` and ``sequencer_reset`` rows.
   * - D10
     - ``make whole`` in a fresh clone stopped after 3 s, because it built the RTL but not the
       ladder's layout.
     - serious
     - ``make whole`` depends on every drawn cell's layout, and a test plans ``make whole`` in a
       fresh copy of the tree and fails unless it builds every layout that
       ``signoff/farspan.toml`` names.
     - ``tests/test_make.py``.

Review of the comparator controls and the decision timing
---------------------------------------------------------

Two faults were found in the landed design by runs with the sequencer's outputs driven through
stock cells (E1) and with the filter's settling after each trial step (E2). The bypass that mends
E2 changes the calibration sequence, so it was reviewed before it was built, against the
specification, by a reviewer with no part in it. Its runs of the comparator bench at ss_cold and
ff_hot, two of them with a schematic trim cell switching at the ladder output, found no serious or
moderate fault (E3 and E4). They did not cover tt, mismatch, the whole circuit or the routed logic
with back-annotated timing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The AZ and FAST buffers drove nets that SPICE reads as the pins, so a buf_2 held AZ at 0.14 of
       VDD and calibration failed (MSB DNL -15.5 LSB at tt).
     - serious
     - Buffers drive az_drive and fast_drive.
     - ``control_high``, ``control_low``, ``control_edge`` and their whole-bench rows.
   * - E2
     - The input filter kept part of the previous trial at the strobe, 0.38 LSB after a 4 LSB step at
       ss_cold, so a bit could end one step off.
     - serious
     - FAST in the first half cycle of decisions 2 to 5.
     - ``comparator_memory``; sequencer bench counts FAST pulses.
   * - E3
     - FAST also in the first decision, with BLANK open, only adds its release injection: the
       first decision's static error at 500 mV rose from +0.007 to +0.018 LSB at ss_cold.
     - minor
     - FAST is left out of the first decision.
     - ``comparator_offset`` (first decision at each auto-zero level).
   * - E4
     - The noise that the filter takes while bypassed leaves 3.2 uV at ss_cold and 1.5 uV at ff_hot
       at the strobe, which moves the ff_hot decision noise, already over its limit, from 24.22 to
       about 24.27 uV.
     - minor
     - Accepted and added to the ``.noise`` estimate of decisions 2 to 5. An earlier release would
       leave VOUT 0.17 LSB from a trim cell's glitch at 0.5 us.
     - ``decision_noise``, ``decision_noise_ff_hot`` (``bypass_memory_uv``).
   * - E5
     - FAST's bypass pulse, like BLANK, decodes the registered state and count with a negedge flop,
       so the count's 1 to 2 and 3 to 4 edges can glitch it for well under 0.1 ns (a hand estimate,
       not a run). The comparator's input inverter (about 0.3 ns) filters such a glitch.
     - minor
     - None yet. If a timed gate-level run shows the glitch at the pin, FAST's rise is registered.
     - Not covered by a run.
