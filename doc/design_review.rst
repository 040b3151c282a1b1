=======================================
catchpulse design review findings
=======================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked out by hand from the
plan and the kit's model parameters, and then carried into the circuit, a
bench or a test. The table gives the failing case, its severity, the fix and
the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``.noise`` treats the leakage source as noiseless, so the largest
       term of the ENC budget vanishes and the stretch row looks met.
     - serious
     - The noise bench adds a resistor of 2kT/(q I_leak), shorted by a sense
       source, whose noise current a current-controlled source copies into
       ``in``. Its temperature coefficient makes it track absolute
       temperature.
     - Noise bench prints the copied density, and the post-processing fails
       the run unless it is within 5 % of sqrt(2 q I_leak). Unit test of
       the expression in ``tests/test_measure.py``.
   * - R2
     - A channel hung at power-up (X at 0 V, ``in`` at ``vdd``, ``out`` at
       0 V) reads as settled when judged against its own last value.
     - serious
     - Settling is judged against the operating-point value of ``out``,
       which must lie within 10 mV of ``vref``, over 6 ms. A clamp on X,
       enabled only while ``out`` is near ground, starts the loop.
     - Startup bench at both leakage ends, and the planted fault that
       reverses the start-up clamp, which the startup row catches.
   * - R3
     - A 20000 e- deposit leaves charge on X, and the baseline 5 us later
       hides a 1500 e- hit.
     - serious
     - C_X of about 3.6 pF keeps the leakage loop below 4 kHz.
     - Channel bench (1500 e- 5 us after 20000 e-), and per-pulse
       baselines in the pulse bench.
   * - R4
     - The slow corner with ``cap high`` leaves almost no margin on the
       35 uV/e- gain floor.
     - serious
     - Cascoded load, long cascode and input devices for open-loop gain,
       and a wiring budget of 0.3 fF between ``in`` and ``out`` (an
       estimated load in the schematic).
     - ``charge_gain`` row at every corner.
   * - R5
     - The compensation source in moderate inversion makes more noise than
       the budget line allows, and near IC 12 its saturation voltage must
       fit under the input device's V_SG.
     - moderate
     - Long stacked device. With the kit's PMOS slope factor of about 2.2
       the planned inversion coefficient does not give the planned noise
       (see the design notes).
     - ``enc`` row at every corner, and the headroom bench, whose rows hold
       the compensation source and the pair device Ma at least 0.1 V
       above saturation at every corner.
   * - R6
     - The offset budget ignores the kit's mismatch geometry factor, and
       the trim range shrinks with U_T at -20 C.
     - moderate
     - Budget with the geometry factor, 100 um mirrors in the
       transconductor, trim unit chosen against the measured spread
       (18 nA).
     - ``threshold_dispersion`` rows over 30 samples.
   * - R7
     - A pair sized for offset cannot meet a tail-node rule of C_F/2.
     - moderate
     - Rule relaxed to C_p of at most 2 C_F at ``cap low``.
     - ``stability_discharge`` row at every corner and both leakage ends.
   * - R8
     - Trim codes chosen at DC sit two or three steps high on a pulse.
     - moderate
     - The code is chosen by pulse thresholds at the code nearest
       1000 e- at DC and its two neighbours.
     - Threshold bench.
   * - R9
     - Thirty samples with one ngspice process a step exceed the CI time
       budget.
     - moderate
     - One ngspice process a sample, stepping the code and the charge with
       ``alterparam`` and ``reset``.
     - CI time printed by ``.ci/run``.

2. Layout findings
==================

The layout plan was reviewed after the first channel had landed, against
the landed circuits and the sign-off's rules, with small extractions of a
bare MIM unit. The table below keeps its findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Once the core has a layout, only its flat extracted subcircuit is in
       a bench's netlist, so a stability bench that instantiates ``csa``
       and ``feedback`` apart stops at every corner.
     - serious
     - The stability bench finds each loop's margin on the intact channel
       from the damping of its closed-loop response, compared with the
       double-injection figures on the schematic.
     - Stability rows and their mismatch rows on the extracted core. The
       comparison with the double-injection bench is ``make
       stability-compare``.
   * - L2
     - The tail-node rule of R7 already fails on the schematic's device
       capacitance, and the discharge margin at ``ff_cold`` falls about
       2.5 degrees a femtofarad of tail wiring.
     - serious
     - An absolute budget of 3 fF of wiring on the tail node, read from
       the extracted netlist.
     - ``stability_discharge`` row on the extracted core at ``ff_cold``,
       and ``make budget``.
   * - L3
     - End dummies that share diffusion with an active device keep its
       drain, so the layout holds devices that the schematic lacks.
     - serious
     - Every dummy has its own diffusion with every terminal on ``vss``.
     - LVS of the core's configuration.
   * - L4
     - A bare MIM unit already extracts 0.11 to 0.14 fF between its plates,
       and an ``out`` plate over the input gate adds more, which spends the
       0.3 fF budget between ``in`` and ``out`` before any wire is drawn.
     - moderate
     - The budget counts every capacitance between the two nets outside
       the MIM device, C_F sits beside the input device over grounded
       substrate, and the schematic was given ENC margin before drawing.
     - ``make budget``, and the gain and ENC rows on the extracted core.
