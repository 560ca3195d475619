.. figure:: plots/calibration.png
   :alt: VOUT and the four trim codes against clock cycles during calibration

   Calibration of the whole circuit on transistors at tt without mismatch, then the sampled codes on both spans. The trim codes are decoded from the sequencer's leg and steering outputs in the middle of each cycle. During a bit's search its trace is the trial code, and from the end of the search the code found, which equals the code that the run logs. Drawn by ``make plots`` from the run ``signoff sim signoff/farspan.toml whole --corner tt --samples 0 --out build/plots/whole`` of 2026-12-22.
