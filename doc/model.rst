Real-number model
=================

The model runs the sequencer of ``rtl/farspan_sequencer.sv`` in Icarus against
``farspan_analog`` (``model/farspan_analog.sv``), a real-number model of the ladder, the four
trims, the buffer and the comparator. ``model/farspan_model.sv`` connects the two, releases the
reset, lets the sequencer calibrate and then steps through all 4096 codes on the 1.0 V span and
again on the 0.5 V span. A second copy of ``farspan_analog`` with every trim cell off gives the
uncalibrated transfer. Every parameter comes from block simulations at the corner and mismatch
sample of the run, made by the model bench.

Equations
---------

The ladder output is the weighted sum of the legs at VREF, lowered by the drop that the ladder's
own current makes across the two reference rails, plus the trim currents through their
transimpedances:

.. math::

   V_L = V_0 + \frac{V_\mathrm{ref}}{1 + (r_p + r_n) G} \left( S + r_n G \right)
         + \sum_{j=8}^{11} Z_j I_j ,
   \qquad S = \sum_{k \in \mathrm{on}} w_k ,
   \qquad G = \sum_{i \in \mathrm{on}} \sum_{k \in \mathrm{on}} Y_{ik}

The sums run over the legs at VREF, the terminating leg included. The leg weights :math:`w_k` are
measured with ideal rails. :math:`Y` is the short-circuit admittance between the leg sources of a
nominal ladder with units of :math:`Z_{11}`, so :math:`G \cdot V_\mathrm{ref}` is the current that
the ladder draws from VREF. The rail term matters because a sum of single-leg weights counts the
rail drop once for every leg: at code 255 it would add about 0.2 LSB that the circuit does not
show. The transimpedance of OUT is :math:`Z_{11}`, and each lower trim node is one series ratio
further away, :math:`Z_j = \rho_j Z_{j+1}`.

A trim injects its off current plus the currents of the cells that the sequencer turns on:

.. math::

   I_j = I_{\mathrm{off},j} + \sum_{c \in \{1,2,4,8,16,h\}} d_{j,c} I_{j,c}

The buffer is the chord of its measured DC transfer at the selected gain, plus the deviation from
that chord, linear between the quarter points of the chord's span and zero outside it:

.. math::

   V_\mathrm{out} = V_{\mathrm{os},g} + A_g V_L + \delta_g(V_L)

The comparator follows VOUT while AZ is high and holds that level when AZ falls. On each rising
edge of STROBE it decides

.. math::

   \mathrm{DEC} = V_\mathrm{out} + \sigma_d n > V_\mathrm{held} + V_\mathrm{se}

with one standard normal :math:`n` a decision, drawn by ``$dist_normal`` from the ``seed``
parameter. With :math:`\sigma_d = 0` the comparator is noiseless.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``legs[11:0]``, ``term``
     - input
     - ladder legs at VREF
   * - ``trim8`` to ``trim11``
     - input
     - trim cells ``{half, c16, c8, c4, c2, c1}`` as the sequencer drives them
   * - ``gain2``
     - input
     - buffer gain 2 when high, 1 when low
   * - ``az``
     - input
     - auto-zero level tracked while high, held when it falls
   * - ``strobe``
     - input
     - decision on the rising edge
   * - ``dec``
     - output
     - high when VOUT at the strobe lies above the held level plus the static error
   * - ``vout``
     - output, ``real``
     - VOUT in volts

The task ``load(path)`` reads a file of ``name value`` lines. Blank lines and lines starting with
``#`` are skipped. An unknown name, a name given twice, a line that is not ``name value``, a value
that is not finite or a missing name stops the simulation with ``$fatal`` and names the file and
the line or the name. ``farspan_model`` takes ``+params=FILE``, writes ``+sweep=FILE`` (code,
VOUT on the 1.0 V span, on the 0.5 V span and uncalibrated) and ``+trims=FILE``, and with
``+force_trims=A,B,C,D`` overwrites the four codes found before it sweeps.

Parameters
----------

The model bench writes ``model_parameters.txt`` in this order. The decks are in ``benches/``.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Simulated in
   * - ``vref_v``
     - V
     - reference, 0.5 V
     - set by the bench
   * - ``ladder_offset_v``
     - V
     - ladder output with every leg at VREFN
     - ``model_ladder.sp``, extracted ladder
   * - ``ladder_weight_0`` to ``_11``, ``_t``
     - 1
     - output step of each leg alone, per volt of reference, ideal rails
     - ``model_ladder.sp``, extracted ladder
   * - ``ladder_rail_ref_ohm``, ``ladder_rail_gnd_ohm``
     - ohm
     - reference source (0.1 ohm) and met4 trunk of ``farspan_core`` in series
     - ``model_ladder.sp``, 1 mA test current
   * - ``ladder_zout_ohm``
     - ohm
     - transimpedance of OUT
     - ``model_ladder.sp``, 1 uA into OUT
   * - ``ladder_ratio_8`` to ``_10``
     - 1
     - transimpedance of N8, N9, N10 over that of the next node
     - ``model_ladder.sp``, 1 uA into each node
   * - ``trimK_off_a``
     - A
     - current into node K with every cell off
     - ``model_trim.sp``, node held at 0.25 V
   * - ``trimK_cell1_a`` to ``_cell16_a``, ``trimK_half_a``
     - A
     - current of each cell's switches into node K with every cell on
     - ``model_trim.sp``, with ``farspan_bias``; the bench finds the switches in the netlist's
       ``farspan_trim`` (each pfet gated by the cell's ``node_gate`` with a terminal on NODE), so
       that the drawn trim's devices serve as well as the schematic's
   * - ``buffer_in_low_v``, ``buffer_in_high_v``
     - V
     - ladder levels of codes 256 and 4095, the chord's ends
     - set by the deck
   * - ``buffer_g2_offset_v``, ``buffer_g2_gain``
     - V, 1
     - chord of the gain-2 transfer
     - ``model_comparator.sp``, five DC points
   * - ``buffer_g2_dev1_v`` to ``_dev3_v``
     - V
     - gain-2 transfer less its chord at the quarter points
     - ``model_comparator.sp``
   * - ``buffer_g1_...``
     - V, 1
     - the same at gain 1
     - ``model_comparator.sp``
   * - ``comparator_static_v``
     - V
     - static error after auto-zero, at VOUT
     - ``model_comparator.sp``, short deck
   * - ``comparator_noise_v``
     - V
     - decision noise, rms at VOUT, worst of the five decisions
     - ``model_comparator.sp``, ``.noise`` estimate
   * - ``seed``
     - 1
     - seed of the decision noise, the mismatch sample's number
     - set by the bench

Model bench
-----------

The command bench ``model`` (``python/farspan/model_bench.py``) runs once for each corner and
mismatch sample. It runs the three decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``,
checks that every parameter came back as a finite number, writes the parameter file, compiles and
runs the model, and extracts the linearity with ``python/farspan/linearity.py``. An ngspice error,
a failed measure, an operating point found only by the transient fallback or a missing parameter
stops the bench with a message and a non-zero exit. It writes ``model_codes.csv`` and
``model_trims.csv`` into the run's folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``inl_lsb``
     - INL after calibration, 1.0 V span, endpoint line through codes 256 and 4095, signed worst
   * - ``inl_uncal_lsb``
     - the same with every trim cell off
   * - ``inl_0v5_lsb``
     - INL after calibration on the 0.5 V span, SPAN dropped after DONE
   * - ``dnl_msb_lsb``
     - signed worst DNL of the four MSB transitions, calibrated with decision noise; the
       transitions lie at codes 256, 512, 1024 and 2048, moved up by 8 codes for each negative
       trim because the sequencer applies the code less that many
   * - ``dnl_msb_ok``
     - 1 when all four lie within 0.5 LSB, else 0; row ``dnl_msb_yield`` holds its mean
   * - ``trim_clipped``
     - trim codes at -16 or +15
   * - ``draw_cpu_s``
     - CPU time of the draw, block runs and model

The ladder deck drives the leg gates from sources, because the drivers' outputs sit at the rails
at DC and converge far more slowly. Every operating point of the buffer's loop needs gmin
stepping from scratch, so the bench runs the comparator deck once for its operating point and
again with that point as ``.nodeset``, which gives the same solution in a fraction of the
iterations.

Comparator short deck
---------------------

``benches/model_comparator.sp`` keeps the circuit and the noise sums of
``benches/comparator.sp``: the buffer at gain 2 with its load, the comparator's input network
and the held-node ties. It leaves out:

- the transients of the decisions: the auto-zero state is an operating point at 250 mV, and the
  judge state comes from one transient 2 us past the release of AZ (the bench's first decision
  is 9 us past it);
- the lag of the input filter after the trial steps and the unsettled auto-zero level that the
  comparator bench's static error contains, because those need the decision transients;
- the auto-zero loops' phase margins and the decision time;
- half of the frequency points of the noise sums (10 a decade);
- the ladder stand-in of the comparator bench (a res_high_po divider of w = 1.41 um); a source
  behind the ladder's 5 kohm units takes its place.

At tt without mismatch the short deck gives a static error of -0.00002 LSB and a decision noise
of 19.90 uV, and the comparator bench +0.005 LSB and 19.83 uV (``signoff sim`` of the model and
comparator benches at tt on the sources of the commit that added the filter bypass in the later
decisions). The bench's static error comes from its decision transients, which the short deck
leaves out, and is largest at the first decision after auto-zero at 500 mV.

Agree bench
-----------

The command bench ``agree`` (``python/farspan/agree_bench.py``) compares one mismatch draw on
transistors and in the model. The kit draws mismatch instance by instance in the order the
netlist expands, so both sides must expand the same instances in the same order. The whole
bench's sources, load and core therefore live in ``benches/whole_circuit.inc``. The bench first
runs ``benches/whole.sp`` unchanged, with the sequencer in d_cosim. Then
``benches/agree_model.sp`` measures the model's parameters from the same instances: a copy of
``farspan_core`` whose instances keep their order and whose ladder gates and buffer input are
moved to probe nets, with the logic from sources placed after the core. One ladder resistor
printed from both sides (``unit_ohm_transistor``, ``unit_ohm_model``) shows that the draws are
the same. The model runs without decision noise and with an ideal comparator, at the trim codes
that the transistor run found.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``dnl_diff_lsb``
     - largest difference between model and transistors at the four MSB transitions
   * - ``trim_code_diff``
     - largest difference in steps between the model's own trim codes and the transistors'
   * - ``unit_ohm_transistor``, ``unit_ohm_model``
     - one 10 kohm segment of a ladder unit, head and body, from each side (ngspice's value before
       its temperature correction, the same on both sides for the same draw)

Results
-------

``signoff sim signoff/farspan.toml model --corner tt --samples 200 -j 3`` on the sources of the
commit that added this section, with the extracted ladder and the other blocks as schematics:

.. list-table::
   :header-rows: 1

   * - Figure, 200 draws at tt
     - Worst
     - Row
   * - ``inl_lsb``
     - +0.551 LSB (one draw beyond 0.5 LSB)
     - inl_model met, inl_model_stretch missed by one draw
   * - ``inl_0v5_lsb``
     - +0.531 LSB
     -
   * - ``inl_uncal_lsb``
     - -1.316 LSB
     - reported
   * - ``dnl_msb_lsb``
     - -0.426 LSB
     -
   * - ``dnl_msb_ok``
     - mean 1.000 (no draw beyond 0.5 LSB)
     - dnl_msb_yield met
   * - ``trim_clipped``
     - 0 in every draw
     -

A draw took 10.0 s of CPU on average (6.6 to 12.9 s, three draws side by side), and the 200 draws
took 12 min of wall time on three cores. Three draws each at ss_cold and ff_hot gave INL after
calibration within -0.388 and +0.295 LSB, the 0.5 V span within -0.437 and +0.285 LSB, MSB DNL
within -0.277 and +0.256 LSB, and decision noise of 17.8 to 17.9 uV and 25.8 to 25.9 uV.

The agree bench was run by hand on the first two mismatch samples at tt (6.3 min each, of which
the whole circuit took about 4.8 min). Both sides printed the same ladder resistor, 10022.1 and
10005.6 ohm. The MSB DNL agreed within 0.058 LSB and 0.061 LSB. The model's own search ended up
to 2 and 4 steps away from the transistors' codes, because the transistor run's decisions near
the edge of the search window differ from an ideal comparator by a few hundredths of an LSB, and a
step in a lower bit carries into the higher bits. The agree bench in the clean-clone run of commit
2c9ed5a gave the same figures.

The planted fault ``tests/faults/trim_cell4_at_cell8_size.patch``, run on a copy with six draws at
tt, moved ``inl_lsb`` to between -1.919 and +0.258 LSB (four draws beyond 1 LSB, against -0.244
to +0.322 LSB without it) and the mean of ``dnl_msb_ok`` to 0.17. Its fault entry aims at
inl_model_corners (four draws at ss_cold and at ff_hot), because signoff reruns a fault's row on
two cores and the 200 draws of inl_model then took 974 s. In the clean-clone run of commit 2c9ed5a
that row caught it with four of the eight draws beyond 1 LSB (-1.833 LSB at ss_cold sample 2).

What the model leaves out
-------------------------

- Switch on-resistance that depends on the leg's state and the node voltage.
- The trims' output resistance, and the rail drop of the trim currents.
- Every dynamic effect: settling, the comparator's filter lag, charge injection at the decisions.
  The comparator bench holds the filter's lag after a trial step in the row comparator_memory.
- The reference noise and the ladder's and buffer's noise outside the decision noise.
