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

.. include:: crossings_figures.rst
