.. figure:: plots/step.png
   :alt: Settling of 64-LSB steps on both spans

   Settling of the 64-LSB steps between codes 2016 and 2080 into 10 pF and 20 kOhm, as the difference from the value 3.9 us after the edge. The grey band is 1 LSB of each span and the dashed line the 3 us limit. Drawn by ``make plots`` from the run ``signoff sim signoff/farspan.toml step --corner tt --samples 0 --out build/plots/step`` of 2026-12-21.
