Design failures
===============

Each failure met while designing, with its cause and the fix. The runs behind them were made at the
corner named, on the schematic.

Ladder and drivers
------------------

Series dummy switches broke the lower-byte INL at ff_hot
   Always-on dummy nfets of Ron/2 in the series resistors (after the lecture notes on data
   converter architectures, Figure 29.6) gave 0.26 LSB of uncalibrated INL on the lower eight bits
   and a superposition error of 1.2 LSB at ff_hot, because their resistance follows the node
   voltage, which runs from 0 to 0.5 V along the ladder. The dummies were removed and each leg
   resistor segment was made 0.095 um shorter, which takes the switch and its branch wire (about
   5.4 ohm) out of the leg. The error fell to 0.03 LSB.

Dead time too close to its limit
   With L = 1 um delay inverters in the break-before-make feedback the dead time was 1.16 ns at
   ff_hot against the 1 ns limit. The delay devices are now L = 1.5 um, which gives 1.86 ns.

Trim cells and the kit's mult
   The kit's transistor subcircuits take ``mult`` only as a mismatch scale, so every binary trim
   cell came out equal to the unit current. Each multiplied device now carries both ``mult=N`` and
   ``m=N``.
