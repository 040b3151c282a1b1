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

3. Pixel findings
=================

The plan for the pixel (every block drawn, the test-pulse injection, the
time-over-threshold counter and the supply) was reviewed once, by reading and
by arithmetic on the kit's models and Liberty files. P4 and P5 belong to the
column and the logic's flow, which are not built yet, and stand in the
pending list. The table below keeps the findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A rising ``tp`` pushes holes into ``in``, so ``out`` falls and
       ``hit`` never fires; a ``tp`` parked high and switched by
       ``tp_en`` injects the whole swing as a false hit.
     - serious
     - Electrons on the falling edge of ``tp``. ``tp`` rests at 0 V, where
       ``tp_en`` may change, rises in 10 us and falls in 5 ns.
     - Injection bench at every corner and both leakage ends:
       ``tp_en`` toggled at ``tp`` = 0 V, slow rises, 1500 e- and 600 e-
       falls (row ``injection_decisions``).
   * - P2
     - One MIM unit of C_inj moves an injection-chosen threshold by about
       29 e- rms, and with the trim quantisation the dispersion reaches
       about 43 e-.
     - serious
     - C_inj is four units drawn as four instances (1.4 %). The locked
       rows keep their choice of code by detector pulses, and the
       injection-chosen dispersion is a row of the project's own.
     - Threshold bench over 30 samples with MIM mismatch, printing both
       dispersions (rows ``threshold_dispersion`` and
       ``threshold_dispersion_injection``).
   * - P3
     - Hits during readout, or a count running when ``shutter`` falls,
       corrupt the words shifting through the pixel, and a configuration
       shift walks every trim code through other pixels' values.
     - serious
     - Oscillator gated by ``shutter`` and the mask, shadow configuration
       register loaded on one strobe, reset that masks the pixel.
     - Logic bench (row ``logic_bench``, on the RTL and on the mapped
       cells): hits during a shift, across both shutter edges, a strobe
       while counting, a reset in every state. Pixel bench (row
       ``tot_codes``): every shadow word read back through the chain.
   * - P4
     - Oscillators on the analog supply stopping together step it by
       about 3 mV, which fires every quiet pixel.
     - serious
     - ``tot_osc`` and ``pixel_logic`` on ``vddd`` and ``vssd``.
     - ``tot_osc`` and ``pixel_logic`` sit on ``vddd`` and ``vssd`` in the
       pixel bench, which measures that supply apart. The column-slice
       bench is not built yet (pending ``column_slice``).
   * - P5
     - A one-corner timing check misses setup of the counter at the slow
       corner and hold of the shift path at the fast one.
     - serious
     - Setup at the slow and hold at the fast Liberty corner with a 5 %
       derate, the oscillator clock plus 10 %, two abutted pixels.
     - Not built yet: the flow comes with the drawn ring (pending rows
       ``logic_setup_slack``, ``logic_hold_slack`` and ``logic_drc``).
   * - P6
     - The ENC cost of C_inj was counted for one unit, not four.
     - moderate
     - ``inject`` sits on ``in`` in the fixture of every channel bench,
       with ``tp_en`` low.
     - ``enc`` row with ``inject`` attached.
   * - P7
     - An isolation row on net charge cannot fail, because the hold switch
       returns it to zero.
     - moderate
     - The row judges the largest charge during and after a 0.5 V step.
     - ``inject_isolation`` in the injection block's configuration.
   * - P8
     - Once the leaves are drawn the wiring between blocks is extracted by
       nobody, and ideal 135 nA sinks miss the DAC's end splits.
     - moderate
     - Estimated loads on ``in``, ``out``, ``vth``, ``trimp`` and
       ``trimn`` in ``circuits/channel.sp``, and the delay bench also run
       at 0 and 270 nA.
     - The channel's rows, and the delay bench's printout at both end
       splits.
   * - P9
     - An asynchronous stop of the ring leaves a runt pulse that can lose
       half the count at a carry.
     - moderate
     - A ring whose stop latch clears only while ``clk`` is high, so it
       always ends a full high phase, and a ripple counter.
     - The osc bench sweeps the stop across one period with a 3-bit ripple
       counter as load at every corner (rows ``osc_runt`` and
       ``osc_runt_step``), and the logic bench clocks runts into the
       counter.
   * - P10
     - The ring alone draws about 10 uW at 200 MHz, and flip-flop leakage
       at 70 C is 5 to 15 nW each.
     - moderate
     - Budgets replaced by those of T3 and T5.
     - Pixel bench power figures (rows ``pixel_counting_power`` and
       ``pixel_idle_power``).

4. Time-over-threshold findings
===============================

Section 8.3 of the plan, rewritten for the time-over-threshold step, was
reviewed once more against the whole plan. The table below keeps its
findings. T4 belongs to the whole pixel drawn, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A hit held across the shutter's fall (code 0, a noisy pixel, a
       deposit past full scale) hands its counter to ``rd_clk`` at a random
       time during readout and shifts every word behind it by one bit.
     - serious
     - ``en`` falls with ``hit``, with ``shutter`` or at full scale. The
       counter passes to ``rd_clk`` only on the first falling edge of
       ``rd_clk``, at least 20 ns after the shutter's fall.
     - Logic bench (hit held across the fall, saturation) and pixel bench
       (a 5000 e- hit held across the fall, read out while ``hit`` is
       still high), rows ``logic_bench`` and ``tot_codes``.
   * - T2
     - A count compared with edges at the counter's own clock pin passes a
       dead pixel, an enable released late and chatter in event mode.
     - serious
     - The expected count is round(f_osc t_hit), one either way, with
       t_hit the width of ``hit`` at the logic's input and f_osc measured
       at ``clk`` in the same run. Event mode reads exactly 3, a masked
       pixel reads 0 with no edge at ``clk``, and ``clk`` has no edge
       while ``shutter`` is low.
     - Pixel bench at every corner (row ``tot_codes``).
   * - T3
     - A synchronous 10-bit counter takes about 90 uW of clock energy at
       200 MHz.
     - serious
     - A ripple counter, so only the first stages run at the ring's rate,
       and a ring at about 150 MHz at tt (design notes, section 1.42).
       Counting budget 40 uW at tt.
     - Pixel bench (row ``pixel_counting_power``).
   * - T4
     - The flow's tap cells join ``vssd`` to ``vss`` through the one
       p-substrate.
     - serious
     - Deep n-well for the digital blocks, or one ground said plainly.
     - Not built yet: the whole pixel drawn and the column-slice bench
       (pending ``column_slice``).
   * - T5
     - A diode reference for the ring's starving current flows between
       hits, and a bench that draws ``ibias_osc`` from ``vdd`` leaves it out
       of the digital figure.
     - serious
     - The ring takes a gate voltage from the column's foot and starves
       only its pull-downs, so a stopped ring has no bias branch. The
       bench draws the foot's 6.5 nA from ``vddd`` and counts it.
     - Osc bench (stopped current) and pixel bench (row
       ``pixel_idle_power``) at every corner.

