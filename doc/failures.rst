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

Drawn ladder
------------

Contacts overhanging the switch gates
   Magic reported 52 licon.1 and licon.8 errors: the gate bars ended at the outer gate edges, so the
   0.17 um contacts on 0.15 um gates overhung the poly by 10 nm. The poly bar and its NPC now
   extend 0.1 um past the outer gates.

Via1 lost on a 0.3 um strip
   An exact fit of one via1 cut on a 0.3 um strip failed a floating-point comparison in the script,
   and the strip had no cut. The cut placement now allows a small tolerance.

Via2 and met3 spacing after widening the branches
   The 5 um branch end pads were larger than the switch bus, and tracks ended 1 um past stubs that
   had grown to 3.5 um. The via2 cuts are limited to the bus under the pad and each track extends
   by half a stub.

Branch wiring of 11 ohm with a 2.3 ohm spread on the MSB legs
   The first full wire count gave up to 11 ohm per leg, from 1.2 um leg tracks and long 2 um met2
   stubs. The leg tracks are now 2.4 um, the tracks of the series units sit nearest the switches,
   and the 3.5 um stubs are doubled on met1. A second slip clamped the width of branches with no
   spare resistance to the minimum (11 to 18 ohm); such branches now keep the full width. The MSB
   paths now agree within 0.002 ohm.

Reference trunk too high when hot
   The kit's met4 resistor at l = 15 um gave 0.028 ohm at 27 C and about 0.037 ohm at 125 C against
   the 0.03 ohm allowed for the trunk. It is now l = 12 um (0.029 ohm at 125 C).

Slow whole run with the extracted ladder
   With 10 um switch fingers the extracted ladder had 598 transistors and a whole run at tt took
   19 minutes. The fingers are now 20 um wide, which halves the transistor count.

Buffer and bias
---------------

Tian's states at wrong levels
   ngspice's ``vector(4)`` holds 0, 1, 2 and 3, not zeros, so the gain-1 state of the loop bench
   first ran with a wrong drive and read a 1.17 MHz crossover instead of 2.5 MHz. The state vector
   is now cleared before use.

Chord deviation of 0.066 LSB with 10 kohm feedback
   Lowering Rf and Rg to 10 kohm against the calibration noise loads the output stage more, and its
   gain then varies more with the code. Longer pfet cascodes changed nothing, longer nfet cascodes
   made it worse (0.108 LSB) because the sinks lost headroom, and an output branch of 170 uA
   instead of 145 uA brought it to 0.030 LSB at ff_hot.

Fold nodes too low
   The first cut of the folded cascode put its fold nodes at 0.12 V, which left the first stage at
   38 dB and the chord deviation at 0.55 LSB. Wider sinks and a lower-gm cascode bias diode lifted
   the fold nodes.

Chord deviation of 0.127 LSB at ff_hot
   Cascodes at L = 0.5 um left the first stage near 61 dB. The cascodes went to L = 1 um, the sinks
   to L = 2 um with degeneration, and the output nfet was widened.

Output noise of 55 uVrms
   The fold sinks had more gm than the input pair and made 70 % of the output noise. They were
   widened and degenerated with 20 kohm of res_high_po, with a cascode bias built as a replica of
   that drop, and the top pfet sources got 60 kohm of degeneration. The output noise fell to
   about 21 uVrms at tt.

Input pair in triode at code 256 at ff_hot
   The resistor replica in the cascode bias raised the fold nodes too far after the degeneration
   change. A wider cascode bias diode brought them back to about 0.1 V above what the sinks need.

Slow loop bench
   Every DC operating point under the ngspice compatibility mode that the sign-off sets goes through
   gmin stepping, so a fine DC sweep of the closed loop took 72 s. The sweep uses 49 codes, 80
   apart.

Comparator
----------

pfet input pair without headroom
   A pfet_01v8 pair in weak inversion needs about 1.0 V of source-gate voltage, which leaves no room
   at ss_cold. The preamplifier stages use nfet pairs with poly resistor loads.

Common-mode noise turned differential
   Unequal input networks on the two sides turned tail and bias noise into differential noise (the
   bias diode alone gave 32 uV). The inverting side now carries a full dummy copy of the filter and
   input capacitor, which doubles the filter's kT/C.

Wide noise band in the judge phase
   With the coupling capacitors floating, the first stage's pole moved into the MHz range and each
   input device gave about 30 uV. Capacitors across the outputs of stages 1 and 2 now set poles near
   240 kHz and 500 kHz, and the stage-1 pair is W = 64 um, L = 2 um against flicker noise.

SR latch without a defined state
   The NOR latch that holds DEC came up with both outputs near mid-supply. It is now cleared while
   CALEN is low, so DEC starts at 0 before calibration.

Auto-zero level stored before the input network settled
   In the first whole-circuit run at tt the trims of bits 10 and 11 came out one step low, and their
   MSB DNL was -0.48 LSB and -0.43 LSB. The filter node lagged VOUT by 0.3 mV at the end of each
   auto-zero phase, because the 30 pF input capacitor charged through the first stage's 120 kohm
   loads in common mode (a 3.6 us time constant against a 4 us phase). The first stage now runs at
   50 uA with 24 kohm loads, which gives 0.7 us at a gain of about 11 (14 before). This alone did
   not move the trims at tt, which the next two entries explain.

Dummy input that tracked VIN made it worse
   Letting the dummy input network follow VIN during auto-zero and hold it while judging was tried
   against the same lag. The main side still caught up with VOUT after auto-zero while the dummy
   held, and the bit-11 trim moved to -9 steps (MSB DNL -2.9 LSB at tt). The change was taken back.

First decision of the upper bits biased by the ladder's step
   With the auto-zero level settled, the trims of bits 10 and 11 still came out one step low. At
   the step from the auto-zero code to the judge code the ladder and buffer put a glitch on VOUT
   that grows with the bit, and the later preamplifier stages were still recovering from it at the
   strobe, 3 us later. For the first decision of bit 10 the latch input was +13 mV for a true input
   of -45 uV (+384 mV 1 us after the step), so the search took the wrong half. The judge phase is
   now three cycles, which puts the strobe 5 us after the step, and calibration takes 118 cycles.

Latch decisions lost in the time step
   At ff_hot the StrongARM latch settled on the wrong state with 51 mV at its input. Its nodes
   carried only a few fF, so it regenerates faster than ngspice's time step, and the trapezoidal rule
   then jumped to the other stable state. The outputs now carry 15 fF and the internal nodes 10 fF
   (wires and the next gates), and the comparator and whole-circuit benches integrate with gear,
   which decides the same case cleanly in 5 ns.

Judge-state noise taken at a leakage-set operating point
   Each ``.noise`` analysis computes its own operating point, so in the judge state the floating
   auto-zero nodes sat where switch leakage put them, not at the voltages that auto-zero leaves.
   At ff_hot this moved the later stages off their bias, lowered the gain that refers the noise to
   the input, and gave 113 uV. The bench now ties each held node through a 1 TH inductor to the
   voltage that a transient with AZ asserted and then released leaves on it, which holds the
   operating point and is open over the noise band. The same path read 53.8 uV at ff_hot.

Static error equal to the bisection step
   Eight bisection steps over 2 LSB gave a static error of -0.0073 LSB, which was the step itself.
   The bench now reads the latch input just before the strobe at two steps of the input and
   refines the zero by a secant step, which resolves the threshold to well below 0.001 LSB.

Probe sources inside the comparator
   Six 0 V sources in farspan_comparator opened the auto-zero loops for the loop-gain bench, which
   LVS refuses. Each stage output and the far end of its auto-zero switch are now pins of the cell,
   tied together in farspan_core, and the comparator bench inserts its probe between them.

pfet input pair without headroom, again
   The held auto-zero design first used a pfet_01v8 pair of 1000 um2 per device on diode and
   cross-coupled nfet loads. Its source-gate voltage of about 1.06 V left the 100 uA tail in triode
   at tt (92 mV across it) and at ss_cold (2 mV). The pair is now pfet_01v8_lvt, which leaves
   about 0.2 V across the tail at ss_cold and 1.62 V.

Load noise of the first stage
   With diode and cross-coupled loads of moderate inversion (W/L 6.5 at 12.5 uA) the loads gave
   more thermal noise than the input pair, and with 104 um2 each their flicker noise dominated: the
   preamplifier alone was 14 uV in the judge state at tt. The loads are now long nfet_01v8_lvt
   devices (W/L 0.125 a unit, 26 and 24 units), which keeps the difference gain at 31 and the
   common-mode conductance high, and the stage runs at 100 uA. The preamplifier fell to 5.4 uV in
   the judge state.

Bias noise stored as a differential error
   With the dummy filter node tied to VSS through a switch, the common-mode current that tail and
   bias noise drive into the input capacitors drops across the filter resistor on the main side
   only, and the auto-zero state stored it: 17.5 uV at tt, mostly flicker of the bias mirrors. The
   dummy side is again a full copy of the input network from VSS (switch, resistor, bypass and
   capacitors), which also cancels the common-mode settling current of a VOUT step. The stored
   preamplifier noise fell to 7.7 uV, at the cost of the dummy resistor's kT/C (filter pair 4.3 to
   6.1 uV).

Fast phase limited by the buffer's ringing
   With 0.5 kohm in series with the bypass switch and 450 pF in the input network (300 pF filter
   and 150 pF input capacitor), a 250 mV step between bits made the buffer ring for about 3 us,
   and the filter node still lagged VOUT by 61 uV at the end of the fast phase at tt. The slow
   phase only removes a factor of e^2, so the first decision of bit 11 was 0.039 LSB off. Without
   the resistor the error fell to 0.001 LSB at tt, but at ss_cold VOUT still rang until about
   3.5 us, the first stage's common mode followed about 0.5 us later, and its settling current
   after the fast phase left 0.06 LSB. The input network went back to the 200 pF and 100 pF of the
   plan, which settles at ss_cold within about 4 uV.

Time step lost in the static-error transients
   With five strobes in each transient, ngspice at ss_cold sometimes stopped with "timestep too
   small" at a strobe edge, and later at the start of a run, and the measures after it kept the
   values of the previous run. The held-node ties (1 TH in series with 1 Tohm, left in the netlist
   for the transients) were part of the cause: an inductor that large keeps its current and makes
   a nearly floating node. Outside the noise analyses the ties are now 1 nH and 1 Tohm, the
   transients run with a 5 ns step limit, a run that still stops early is repeated at 2 ns, and the
   bench prints no static error if a run fails. A ``.if`` block that removed the ties instead
   broke the parameters of the kit's model files.

Decision noise at ff_hot, three attempts
   The row holds the decision noise at 24 uV. The first cut, which auto-zeroed before every
   decision through a 0.8 us filter, gave 47.5 uV at tt and 53.8 uV at ff_hot once the judge
   state's operating point was held. Attempt 1, the held auto-zero per bit with the first cut's
   buffer, gave 31.6, 30.3 and then 28.3 uV at tt (27.0 uV with a 450 pF input network, which the
   fast phase could not settle) and 34.9 uV at ff_hot. Attempt 2 lowered VOUT's own noise during
   calibration (buffer tail 35 uA, three times the pair area, 10 kohm feedback resistors), from
   58 to 39 nV/rtHz white at ff_hot, and the row fell to 20.8 uV at tt, 17.6 uV at ss_cold and
   25.6 uV at ff_hot. A slower filter was then weighed on paper only, which is not a recorded
   attempt. Three more attempts were run at ff_hot (``doc/attempts``): a fourth slow settling
   cycle per bit gave 25.39 uV, a 13 kohm input filter with it 24.38 uV (kept, with 0.061 LSB of
   static error at ss_cold), and a 200 uA preamplifier 24.16 uV, which was taken back because its
   static error at ss_cold reached 0.091 LSB. The row is met at tt and ss_cold and stays open at
   ff_hot with its best figure of 24.38 uV, in a row of its own.

Control pins closed into latches
   The second inverter of the AZ and FAST buffers drove nets written az and fast, which SPICE
   reads as the AZ and FAST pins, so each pin was the output of a two-inverter latch that the
   driving cell had to overpower. The whole bench drove the pins from d_cosim bridges and the
   comparator bench from ideal sources through 200 ohm, and both won every time. With every
   sequencer output driven through sky130_fd_sc_hd__buf_2, the whole bench at tt held AZ at 0.142
   of VDD during auto-zero, the trims ended at +15, 0, -16 and -16 steps, the MSB DNL reached
   -15.5 LSB and the INL 9.27 LSB, and DONE still rose on cycle 128. The comparator bench showed the
   same 0.142 of VDD at tt once AZ and FAST rose during the run (they had started high at the
   operating point and never rose), and at ff_hot its operating point came up with AZ low and the
   auto-zero loops open. The buffer outputs are now az_drive and fast_drive. The pins then follow
   buf_2 to the rails at the three corners, the switch gates switch in 1.0 to 1.7 ns, and the whole
   bench at tt gives trims of 0, an MSB DNL of -0.132 to -0.040 LSB and an INL of 0.101 LSB. These
   figures come from ``signoff sim`` runs of the whole bench at tt and of the comparator bench at
   each corner, before and after the change.

Filter memory of the previous trial
   The trial code changes at the start of each decision, and at the strobe 9 us later the 13 kohm
   and 200 pF input filter still carried part of the previous trial's step. No decision of the
   search is redundant, so a residual inside that memory sent the search one step (0.5 LSB) off.
   The comparator bench's threshold of the second decision after a first trial 4 LSB above or
   below the held level lay 0.218 LSB behind at tt, 0.376 LSB at ss_cold and 0.112 LSB at ff_hot.
   FAST now bypasses the filter resistor in the first half cycle of decisions 2 to 5, so that the
   filter starts each decision from the new trial level. The same thresholds are now within
   0.001, 0.006 and 0.011 LSB, and the static error within 0.005, 0.016 and 0.010 LSB (0.034, 0.060
   and 0.017 LSB before, the lag of its last case included). The noise that the filter takes while
   bypassed and keeps after 8 us adds 2.4, 3.2 and 1.5 uV to the decision noise, which reads 19.8,
   16.9 and 24.3 uV. These figures come from ``signoff sim`` runs of the comparator bench at each
   corner, before and after the change.

Integration
-----------

Whole-circuit run stalled
   The first whole-circuit run never passed the first settling cycle. The Icarus shim of d_cosim
   hangs once a bit below bit 32 of an output port wider than 32 bits changes. The sequencer
   wrapper now has two output ports of 29 and 13 bits.

Whole-circuit run slow
   ngspice lowers trtol to 1 once any XSPICE device is present. The whole-circuit bench sets
   xtrtol to 7, the value ngspice uses for an analog deck, and one run at tt then takes about
   10 minutes.

Span dropped one cycle early
   In the first run of the whole bench with the 0.5 V codes, code 4095 of the 1.0 V span read
   504 mV, because SPAN dropped on the clock edge before the one that registered the first 0.5 V
   code. SPAN now drops on the same edge.

First 0.5 V code not settled
   The 0.5 V code right after the span change moved by 18 uV (0.15 LSB of that span) between runs
   with different truncation tolerances, while every other code agreed to 1 uV. The output falls
   from 1.0 V to near ground at that edge and was still settling in the measured window. The
   stimulus now holds one unmeasured slot after the span change.

IBIAS fed backwards in the trim bench
   The trim bench's IBIAS source pulled 10 uA out of the pin, so the bias sat off and the trim
   steps read zero. The source now pushes the current into the pin.

Sequencer
---------

Every output unknown in the reset test
   The first reset test read all 44 outputs as unknown. The reset was given as a declaration
   value, which makes no edge, so the asynchronous reset waited for a clock edge that the unknown
   clock never gave. The test now drives the reset from X to 0 at time 0, after the sequencer is
   already waiting on its edge.

Expected codes of the sequencer bench off on bits 10 and 11
   The bench first took the lower bits' residuals instead of their full deviations (error plus
   trim) when it worked out the known codes. The MSB-transition DNL that the bench also checks
   showed the sequencer's residuals as right, and the reference was corrected.

Stock synthesis frontend stopped at the trim steering
   The flow's default Yosys frontend does not parse a concatenation after ``return``. The flow
   reads the RTL with the built-in slang frontend (SYNTH_HDL_FRONTEND = slang).

Hold slack read from the wrong path group
   The flow's final report lists one path for each path group, and the first parse took the clock
   group's 399 ns. The script now takes the worst over all groups and checks it against the flow's
   metrics file.

Icarus limits in the bench
   Icarus 13 supports neither ``inside`` nor unpacked array arguments to tasks, so the bench was
   rewritten without both.

Datasheet curves
----------------

Last trim decision missing from the calibration curve
   The calibration curve first took each bit's code from its last judge state. The last decision
   of a search only shows once that bit is next switched on, so bit 8 ended at +1 against the
   logged 0. The decoder now combines the low bits (seen while the bit is on) with the sign (seen
   while it is off), and the plot fails if its final codes differ from the codes that the run logs.

Start cycle read as code -16
   In the start cycle no MSB is on, and the 16-cell of bit 8, steered in offset binary, read as a
   negative sign. That cycle is now counted as part of bit 8's search.

Model
-----

Reference rail drop counted once a leg
   The first agree draw gave a DNL difference of 0.39 LSB. The model summed single-leg weights
   measured through the 0.122 ohm reference rails, which counts the rail drop once for each leg
   (about 0.033 LSB a leg). The weights are now measured with ideal rails, and the model lowers
   the span by the current that the legs at VREF draw through the rails' resistance. The same draw
   then agreed within 0.058 LSB.

Icarus limits in the model
   Icarus 13 miscompiles ``case`` on strings, has no associative arrays and takes ``cross`` as a
   keyword. Parameters are found by a linear search over a string array.

Slow model run
   Evaluating the ladder's sums on every input change cost 3.6 s a run. Tables built when the
   parameters are loaded brought it to 0.6 s.

Gmin stepping in the comparator's short deck
   Every operating point with the buffer's loop needed gmin stepping (650 to 1000 iterations), so
   the deck took 7 s. A first run finds the operating point, and the deck then starts from it as a
   ``.nodeset``; same figures in 4.6 s, buffer transfer included.

Trim sweep with the bias
   With farspan_bias in the deck every DC sweep point needed gmin stepping (32 s beside the
   extracted ladder). The trims now have their own deck with two operating points, and each cell's
   current is read from its steering switch.

Nodesets on the whole circuit
   Each ``.nodeset`` slows every matrix load (0.28 s a load with 570 of them in the agree deck).
   They are limited to the buffer, bias and feedback nodes.

Leg drivers at DC
   The drivers' latch took about 30 Newton iterations for each sweep point. The agree deck drives
   the leg gates from sources at the probe nets.

First model fault not seen
   The 8 cell at the 4 cell's size passed six draws. The trims then needed only positive
   corrections, and that gap lies between codes -1 and 0. The planted fault gives the 4 cell the 8
   cell's size, which opens gaps between codes 3 and 4 and between -5 and -4.

CI over its time budget with the model fault on inl_model
   The first clean-clone run with the model took 38 min 33 s. signoff reruns a fault's row on two
   cores, so the model fault aimed at inl_model reran its 200 draws in 974 s. The fault now aims at
   inl_model_corners (four draws at ss_cold and at ff_hot), which caught it in 50 s of fault time,
   and the run took 18 min 14 s.

Review repairs and the trim path
--------------------------------

Model INL taken from every code
   After the model bench's transfer began to use the extractor over all 4096 codes, its INL figures
   came from codes 0 to 4095 and read 435 LSB at ff_hot, where the codes below the clamp lie far
   from the line. The figures are the worst INL from code 256 on, and a test puts a 3 LSB error at
   code 10 and at code 300.

A ladder redrawn under a running bench
   A model run at ff_hot read bit 1 at 218 LSB, because the ladder's GDS in the work tree was being
   redrawn while the bench ran. Runs that judge a design are made in a separate work tree of a
   commit.

Step and noise decks without the core
   The first step and noise decks on ``farspan_core`` stopped with "unknown subckt", because the
   core is not a listed cell. Each deck includes ``spice/farspan_core.spice`` itself, as the whole
   bench does.

A preamplifier at twice the current
   The 200 uA first stage of attempt 5 raised the static error at ss_cold to 0.091 LSB against
   0.08 LSB, and was taken back.

A comparator fault that the model did not see
   The first circuit fault for the model left the dummy side's filter resistor at 10 kohm. It gave
   a static error of 0.005 LSB in the model bench's short deck, which the model absorbs. The fault
   kept is a first-stage auto-zero switch ten times too wide on the input side, whose channel
   charge gives about 23 LSB of static error.

Replica check against a ladder that changed
   The bias script compared its copy of the ladder's unit with the ladder script, and failed once
   the ladder's units took several lengths. The unit is now one drawing primitive of both, and
   the replica takes the length of the ladder's series units.

Drawn ladder
   Widening the switch stubs to 4 um across a channel shorted them to the head stubs beside them.
   The length tuning crept upward while its target was the largest series value, and now has a
   fixed target. The first poly figures came from the generic res_high_po model, while the
   extraction maps the units to res_high_po_5p73, about 2 % higher per micrometre. The series
   wire target was first compared with one copy of a pair instead of the pair.

Drawn trim
   The switch rows' drain buses crossed the array's drain tracks on met2 and shorted every tail
   (met4 jumpers now cross them). Dummies with their terminals on different nets were not dropped
   in LVS, so the dummy ring has its own poly tied to VDD. Diffusion lay more than 15 um from a
   tap (LU.3), so n-well taps run between the array rows and along each switch row. Rows of
   alternating orientation moved the centroids by 4.4 um, and every row now has one orientation.

Drawn bias and driver
   The bias's mirror row put RT above net d, so the link from the gate bar shorted them in LVS,
   and a set iteration made the GDS differ between runs. The driver bench first measured nothing
   because VDD was not saved for its threshold.


Agree bench stopped at a repeated figure name
   The first agree run after the control-pin measures went into the whole bench stopped with
   ``az_rise printed twice with different values``: the bench measured the AZ rise of each bit
   under one name in a loop, and the agree bench's log reader refuses a name with two values.
   Each measure now carries its bit's number (az_rise1 to az_rise4), and the same draw then gave
   dnl_diff_lsb 0.060 at tt without mismatch.

MSB DNL of one draw at ff_hot
   In the clean-clone run of commit 5e8de08 the ff_hot sample 1 ended bits 8 and 10 one trim step
   high (+0.64 and +0.80 LSB at their transitions). At the fifth decision of those bits the judge
   output stood +0.43 and +0.58 LSB above the held level and the comparator decided "not above",
   while it judged +0.41 LSB correctly at bit 9. The comparator's earlier 10 kohm filter, three
   slow cycles and longer first-stage auto-zero switches each left the failure in place. The cause
   lies in the simulation: at the whole bench's reltol of 4e-3 and xtrtol of 30 the StrongARM latch
   resolved against its own input in 3 of the draw's 20 decisions (62 to 252 mV at its input), and
   a rerun of the draw with every comparator node saved, each decision taken from the latch input's
   sign, calibrated it within +0.164 LSB. With the control buffers mended and the filter bypass in
   the later decisions, the same draw ends at trims of -1, -1, -1 and -3 steps and an MSB DNL of
   -0.315 to +0.256 LSB, and all six draws meet the row. The whole bench does not yet count the
   decisions that go against the latch input, so a run at these tolerances can still hide one.

Documents
---------

VREFN without a source impedance
   The pin tables gave VREF a source impedance of at most 0.1 ohm and VREFN none, though the
   ladder returns the same code-dependent current through VREFN. A return of a few ohms breaks the
   INL after calibration. Both pin tables now give VREFN the same 0.1 ohm, which the whole-circuit,
   step, noise and ladder runs use.

Lowest codes promised as CODE times one LSB
   Normal operation said that VOUT is CODE times one LSB at every code. The buffer's output stage
   does not reach VSS into the 20 kohm load, so the lowest codes give about the same output. The
   statement now covers codes 256 to 4095, the range of the INL figures.
