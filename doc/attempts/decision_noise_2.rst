Decision noise, attempt 2: quieter buffer during calibration
============================================================

Change
   The buffer's noise at VOUT during calibration was lowered: 35 uA tail, three times the input
   pair's area, lighter sink degeneration, 10 kohm feedback resistors and a 170 uA output branch
   (commit 2dd69c0). VOUT's white density during calibration fell from 58 to 39 nV/rtHz at ff_hot.

Run
   ``signoff sim signoff/farspan.toml comparator`` at tt, ss_cold and ff_hot, and the clean-clone
   run of ``bash .ci/run`` of 2026-12-21 on commit ed266d3.

Result
   20.8 uV at tt, 17.6 uV at ss_cold and 25.6 uV at ff_hot against 24 uV. At ff_hot the two
   samples of VOUT through the input filter give 15.2 uV (judge) and 14.3 uV (held level), the
   preamplifier's sampled noise 11.0 uV and its judge-state noise 7.7 uV.
