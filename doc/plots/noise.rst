.. figure:: plots/noise.png
   :alt: Output noise density against frequency

   Noise density at VOUT from ``.noise`` at code 2048 on the 1.0 V span with the load, in normal operation and in the calibration state. Drawn by ``make plots`` from the run ``signoff sim signoff/farspan.toml noise --corner tt --samples 0 --out build/plots/noise`` of 2026-12-21.
