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
     - Estimated wire resistances in the ladder netlist now (R3); a check of the drawn rails'
       shared resistance comes with the layout (later).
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
     - Left to the buffer.
     - ``loop`` bench.
