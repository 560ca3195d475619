Crossings
=========

The three sign-off corners skew the passives with the transistors (ss_cold with res and cap high,
ff_hot with res and cap low). The crossings take the other direction: the slow and fast process
at -40 C and 125 C and at 1.62 V and 1.98 V, with res and cap low on ss and high on ff. They are
defined in ``crossings/farspan_crossings.toml``, which includes ``signoff/farspan.toml``, and run
by ``make crossings``, not by CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_1v62, ss_cold_1v98
     - ss
     - 1.62 V, 1.98 V
     - -40 C
     - low
   * - ss_hot_1v62, ss_hot_1v98
     - ss
     - 1.62 V, 1.98 V
     - 125 C
     - low
   * - ff_cold_1v62, ff_cold_1v98
     - ff
     - 1.62 V, 1.98 V
     - -40 C
     - high
   * - ff_hot_1v62, ff_hot_1v98
     - ff
     - 1.62 V, 1.98 V
     - 125 C
     - high

The run covered each block's shortest bench (ladder on the extracted layout, trim, bias, loop,
comparator, step and noise) at the eight crossings, with the sources of the commit that added
these tables, on 2026-12-21. Every figure is in ``doc/crossings_figures.rst``, which
``python/farspan/crossings.py`` generates from the run's logs.

What moved
----------

Every block worked at every crossing. Two rows were missed:

- The buffer's chord deviation rose to 0.132 LSB at ff_hot_1v62 and 0.156 LSB at ff_hot_1v98,
  against 0.1 LSB. It is at most 0.031 LSB at the three corners and at most 0.028 LSB at the other
  six crossings. Fast devices at 125 C with high resistors are the case that the review of the first
  circuit expected (about 0.14 LSB). It is listed in ``signoff/pending`` and was not mended yet.
- The decision noise was 25.1 uV at both ss_hot crossings and 23.6 to 23.8 uV at the ff_hot
  crossings, against 24 uV. It is the same shortfall as at the ff_hot corner (25.6 uV), where the
  VOUT terms dominate at 125 C, and is listed with that row.

The loops kept their margins. The smallest were the comparator's auto-zero loop at ff_cold_1v62
(61.4 deg against 60 deg), the V-to-I loop at ff_cold_1v98 (69.7 deg), the buffer in the
calibration state at ss_hot_1v98 (67.3 deg) and at the 0.5 V span at ss_hot_1v62 (78.0 deg). The
switch on-resistance difference stayed at or below 1.68 ohm, the dead time at or above 1.57 ns, the
trim step within 0.495 to 0.503 LSB, the half cell within 0.248 to 0.252 LSB, term_lsb within
0.983 to 0.989 LSB, and the comparator's static error at or below 0.047 LSB.

Second run after the repairs
----------------------------

``make crossings`` was run again on commit d6fea1e, after the buffer's change for the chord
deviation, the comparator's 13 kohm filter and the drawn ladder, trims, bias and drivers. It was
stopped before it finished, so ``crossings_figures.rst`` below still holds the first run. The runs
that finished gave:

- Chord deviation (loop bench) at most 0.029 LSB at all eight crossings: 0.0266 and 0.0289 LSB at
  ff_hot_1v62 and ff_hot_1v98, 0.0196 and 0.0202 LSB at the ss_hot crossings, 0.0029 to 0.0037 LSB
  at the cold ones. The tail headroom was at least 129.7 mV (ss_cold_1v62).
- Output noise (noise bench) 11.1 to 14.8 uV, and VOUT's white density during calibration at most
  39.7 nV/rtHz (ff_hot_1v62) against 40 nV/rtHz.
- Decision noise (comparator bench) 23.7 uV at both ss_hot crossings, 18.1 uV at the ss_cold ones
  and 16.9 uV at the ff_cold ones. The auto-zero loop's phase margin was 61.4 deg at ff_cold_1v62
  and at least 78.2 deg elsewhere. The two ff_hot crossings of this bench were not run.

The ladder, trim, bias and step benches and the comparator at the ff_hot crossings were not rerun,
and they stand open in ``signoff/pending``.

First run
---------

.. include:: crossings_figures.rst
