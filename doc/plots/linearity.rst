.. figure:: plots/linearity.png
   :alt: INL before and after calibration and DNL against code, one draw and the envelope of all draws

   INL before and after calibration and DNL after calibration of the model on the 1.0 V span, endpoint fit over codes 256 to 4095. The line is draw 1 and the grey band the envelope of every draw. The dashed lines mark the INL limit and the DNL limit of the four MSB transitions. Drawn by ``make plots`` from the run ``signoff sim signoff/farspan.toml model --corner tt --samples 200 -j 6 --out build/plots/model`` of 2026-12-21.
