=====================================================
catchpulse pixel readout channel, SKY130, 1.8 V
=====================================================

1. Description
==============

catchpulse is the readout channel of one pixel of a hybrid pixel detector,
built from the 1.8 V devices of SKY130 (nfet_01v8 and pfet_01v8). A
charge-sensitive amplifier integrates the electrons of a 50 fF sensor on a
MIM feedback capacitor C_F of one 1 x 1 um unit. A differential pair with a
tail of 4 nA discharges C_F at a fixed slope, which makes the time over
threshold grow linearly with the charge, and the same pair drives an
integrating loop on the node X that sets a compensation source at the input,
so up to 15 nA of sensor leakage leaves the baseline at ``vref``. A
discriminator with a 4-bit trim DAC compares the amplifier output with a
global threshold ``vth`` and holds ``hit`` high while the pulse lies above
it.

The channel is built from three blocks, with the injection block beside
it, as shown below.

::

              tp  tp_en
               |   |
           +---+---+---+
           | inject    | C_inj, 4 MIM units
           +-----+-----+      vref                          vth
                 |              |                            |
  sensor    in   |  +-----------+--------------+  out  +-----+---------+  hit
  50 fF ---------+->| core                     |------>| discriminator |------>
  ileak             |  csa      amplifier      |       +-----^---------+
                    |  feedback C_F, pair, X   |             | trimp, trimn
                    +--------------------------+       +-----+---------+
                                                       | trim_dac      |<-- trim[3:0]
                                                       +---------------+

The amplifier (``csa``) is a cascoded PMOS-input stage of 3.1 uA in weak
inversion with a cascoded NMOS load, for an open-loop gain of about 2800.
Every block is drawn, and every figure of the channel below is simulated
with the extracted netlists of the core, the discriminator, the trim DAC and
the test-pulse injection block, with estimated loads on the wires between
them, which nobody draws until the pixel is. The injection block sits beside
the channel with its four MIM units on ``in``, and every bench holds it
there with ``tp_en`` low.

2. Pins
=======

The channel subcircuit ``channel`` has the following pins, in this order.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Type
     - Description
   * - in
     - analog
     - sensor input pad
   * - out
     - analog
     - amplifier output, baseline at ``vref``
   * - hit
     - output
     - high while the pulse exceeds the threshold
   * - vref
     - analog
     - baseline reference
   * - vth
     - analog
     - global threshold, ``vth - vref`` sets the charge threshold
   * - ibias_csa
     - current in
     - amplifier bias
   * - ibias_fb
     - current in
     - tail of the discharge pair
   * - ibias_disc
     - current in
     - discriminator bias
   * - ibias_dac
     - current in
     - trim DAC unit
   * - trim0 to trim3
     - input
     - trim code, trim3 the most significant bit
   * - vdd, vss
     - supply
     - supply and ground

The injection block ``inject`` has the following pins, in this order.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Type
     - Description
   * - in
     - analog
     - top plates of C_inj, on the channel's ``in``
   * - tp
     - analog
     - test-pulse line, at rest 0 V
   * - tp_en
     - input
     - high connects C_inj to ``tp``, low holds it on ``vss``
   * - vdd, vss
     - supply
     - supply and ground

3. Operating conditions and bias settings
=========================================

Every figure of this datasheet holds over the conditions in the first
table. The five sign-off corners combine them as listed in the second.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply ``vdd``
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - -20 C
     - 27 C
     - 70 C
   * - Sensor capacitance
     -
     - 50 fF
     -
   * - Sensor leakage
     - 0 nA
     -
     - 10 nA

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.7 V
     - 70 C
     - high
   * - ss_cold
     - ss
     - 1.7 V
     - -20 C
     - high
   * - ff_cold
     - ff
     - 1.9 V
     - -20 C
     - low
   * - ff_hot
     - ff
     - 1.7 V
     - 70 C
     - low

The bias currents are sunk by diode-connected NMOS devices inside the
blocks and must be sourced from ``vdd``. The references are driven through
10 kOhm. The settings of the benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Value
     - Note
   * - ``ibias_csa``
     - 320 nA
     - mirrored up to 3.1 uA in the input device
   * - ``ibias_fb``
     - 4 nA
     - pair tail, 2 nA discharge current
   * - ``ibias_disc``
     - 120 nA
     - 600 nA tail of the discriminator pair
   * - ``ibias_dac``
     - 12 nA
     - one DAC unit
   * - ``vref``
     - 0.8 V
     - baseline
   * - ``vth - vref``
     - 33 mV
     - global threshold, about 1000 e- at code 8 and tt
   * - trim code
     - 8
     - middle code, untrimmed

4. Electrical characteristics
=============================

The table gives each figure of the specification as the worst value over
the five corners and both leakage ends (0 and 10 nA) where the row applies.
Each figure names its source: the extracted blocks (core, discriminator,
trim DAC and injection block, with the estimated loads between them), the
core's own configuration, or the model. The rows below the specification's
are the project's own: the injection rows, the dispersion with codes chosen
by injection, the model's dispersion at every corner and the headroom rows.

.. include:: datasheet_table.rst

The threshold rows come from 30 mismatch samples at tt and at ss_hot, each
trimmed to the code whose pulse threshold lies nearest 1000 e-. The
sign-off labels the channel's rows "met on the schematic", because the
inverter that loads ``hit``, a kit standard cell, is simulated from its
schematic; every block of the channel is simulated from its extracted
netlist.

5. Test-pulse injection and calibration
=======================================

5.1 Injection
-------------

``inject`` holds C_inj, four 1 x 1 um MIM units drawn as four instances so
that their mismatch draws average (1.4 % rms for the four), with their top
plates on ``in``. A transmission gate connects the bottom plates to ``tp``
while ``tp_en`` is high, and an NMOS switch holds them on ``vss`` while it
is low. Electrons lower ``in``, so they are injected on a falling edge of
``tp``, and a fall of V_tp injects C_inj V_tp: 1000 e- is about 15 mV at
tt. C_inj follows the MIM corner, as C_F does, so the output per volt of
``tp`` moves little with the corner while the charge itself does.

C_inj at each corner is given below, from the kit's model of the four
units (injection bench of the channel) and from the extracted block, whose
wiring adds 0.96 fF between ``in`` and the bottom plates at tt (the
isolation bench of the block's own configuration, which also drives a
0.5 V fall with ``tp_en`` high). The charge ratio is the output per
injected electron, counted as C_inj V_tp of the kit's model, over the
output per detector electron, both at 1500 e-. The open charge is the
largest charge into a held ``in`` while ``tp`` steps by 0.5 V with a 5 ns
edge and ``tp_en`` is low (row ``inject_isolation``, at most 5 e-).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - C_inj, kit's model
     - C_inj, extracted
     - Charge ratio
     - Open charge
   * - tt
     - 10.58 fF
     - 11.54 fF
     - 1.097
     - 0.21 e-
   * - ss_hot
     - 13.83 fF
     - 14.78 fF
     - 1.072
     - 0.34 e-
   * - ss_cold
     - 13.83 fF
     - 14.78 fF
     - 1.072
     - 0.26 e-
   * - ff_cold
     - 7.92 fF
     - 8.88 fF
     - 1.135
     - 0.12 e-
   * - ff_hot
     - 7.92 fF
     - 8.88 fF
     - 1.132
     - 0.17 e-

5.2 Sequence
------------

A test pulse follows the sequence below, which never moves the bottom
plates while they are connected and ``tp`` is away from 0 V.

1. With ``tp`` at 0 V, set ``tp_en`` high on the pixels to be pulsed. The
   others keep ``tp_en`` low and see ``tp`` through the open gate only.
2. Raise ``tp`` to V_tp in about 10 us. The feedback absorbs the rise as a
   current of C_inj V_tp / 10 us (0.3 nA at 0.3 V), and ``hit`` stays low.
3. Wait for the baseline, then drop ``tp`` to 0 V with a 5 ns edge, which
   injects C_inj V_tp of electrons. ``hit`` fires if the charge lies above
   the pixel's threshold.
4. Wait for the pulse and the undershoot after it to end before the next
   rise: about 2.0 us after 20000 e- at typical and up to 2.6 us at
   ``ff_hot`` with 10 nA (section 8.1). Change ``tp_en`` only with ``tp``
   at 0 V.

The injection bench runs these steps at every corner and both leakage ends:
``tp_en`` toggled at ``tp`` = 0 V, 10 us rises to 1500 e-, 600 e- and
0.3 V, and their falls. It requires no hit on the toggles and the rises,
one hit on the 1500 e- and 0.3 V falls and none on the 600 e- fall (row
``injection_decisions``), and made no wrong decision at any corner in the
sign-off run of revision a35b342.

5.3 Equalisation
----------------

A chip finds each pixel's trim code with injected pulses, since it has no
detector pulse of known charge. For a pixel at a given code, V_tp is
bisected in eight steps between 250 e- and 2250 e-, counted with the
typical C_inj of 10.6 fF, and the charge at which ``hit`` starts to fire is
the pixel's injected threshold. The code whose injected threshold lies
nearest 1000 e- is chosen. The threshold bench does this at the code
nearest 1000 e- at DC and its two neighbours, with ``tp`` held at V_tp from
the start of each run (the state that the slow rise reaches), and then
measures the chosen code's threshold with detector pulses. The charge scale
of the injection is that of the typical C_inj, so the codes it chooses sit
higher by the charge ratio above, which a chip sets once against a known
source. The dispersion of the detector thresholds at the codes that
injection chose is 34.5 e- rms at tt (row ``threshold_dispersion_injection``,
at most 40 e-), against 30.2 e- with codes chosen by detector pulses, over
the same 30 samples in the sign-off run of revision a35b342. The injection
chose a code one step higher than the detector pulses on average, and its
detector thresholds lie at 1077 e- on average.

6. Model
========

``catchpulse/model.py`` models the charge gain, the noise and the threshold
errors of the channel. Its parameters come from block simulations that the
``model`` bench runs at the corner being judged, through the same models and
extracted netlist as the other benches. Nothing in it is typed in from a
result.

6.1 Parameters from block simulations
-------------------------------------

The bench takes each parameter from one block run, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Parameter
     - Block run
   * - C_F
     - AC current through the MIM unit alone at its drawn size, plus the
       extracted wiring between ``in`` and ``out``
   * - A_0, GBW at 11 output levels
     - AC current into ``in`` of the channel, A = -v_out/v_in, with ``vref``
       raised by 0 to 200 mV and ``vth`` held
   * - g_f, C_t, C_ot, C_u
     - AC current into ``in`` per volt of ``out`` in the channel, ``in`` held
       and ``out`` driven through 1 F each, fitted as
       Y_p = (2 g_f - s C_u)(2 g_f + s C_ot)/(4 g_f + s C_t) once C_F is
       taken out
   * - C_in
     - the run of A_0, from the admittance of ``in`` with C_F, A and Y_p
       taken out
   * - gamma
     - Mb's fingers alone, as found in the netlist, with their source stepped:
       the charge that the source draws from the drain per volt, as a power
       of the drain current from I_f/20 to I_f
   * - gm and gm/ID of the input device
     - operating point of its fingers, found in the netlist by their gate
   * - I_f, swing
     - pulses of 10000 e- (falling slope times C_F) and 40000 e- (highest
       output)
   * - S_0, S_1, S_w, K_f
     - ``.noise`` of the channel referred to a current at ``in``, at 0 and
       10 nA, each fitted as S_par + (2 pi f C_T)^2 (S_w + K_f/f), with
       S_par = S_0 at 0 nA and S_0 + S_1 x 10 nA at 10 nA
   * - trip point of each code
     - sixteen discriminators with their DACs on nominal devices, ``out``
       held at ``vref`` and ``vth`` ramped
   * - baseline and discriminator offsets
     - thirty cores and thirty discriminators with their DACs at code 8, the
       kit's mismatch switched on, one draw each
   * - pulse excess
     - one discriminator driven with the model's 1000 e- pulse shape,
       bisected on its amplitude

6.2 Equations
-------------

The static charge gain is G_0 = 1/C_F x 1/(1 + C_T/(A_0 C_F)) with
C_T = C_det + C_in + C_F. The pulse response integrates the input node,
(C_d + C_F) dv_in/dt - C_F dv_out/dt = -i_det + i_f, an amplifier of one
pole whose gain-bandwidth product follows the output level and whose drive
follows the exponential of the input device, and the pair. Its tail is a
node of capacitance C_t charged by the exponentials of Ma and Mb and lifted
by C_ot from ``out``; Mb's current into ``in`` saturates at I_f when the
tail cuts it off, and the rising tail draws the charge
C_u (i_b/I_f)^gamma per volt out of ``in`` through Mb, which raises the gain
of large pulses. The ballistic deficit is the peak of a small pulse over G_0 Q.
The model's gain is the slope of its peaks over the pulse bench's charges,
fitted as the bench fits the transistors.

The ENC is the integral of (S_0 + S_1 I_leak + (2 pi f C_T)^2 (S_w + K_f/f))
times the squared magnitude of Z over frequency, divided by the peak per electron at 1000 e-, with the
small-signal transimpedance Z = 1/(Y_p(s) + s C_F + s C_T/A(s)).
The untrimmed dispersion is the baseline and discriminator offsets in
quadrature over the gain. The trimmed dispersion follows a normal offset
through the choice of the code nearest 1000 e- among the sixteen code
thresholds, each the charge whose peak reaches its trip point plus the pulse
excess. The detection efficiency is
epsilon(Q) = 1/2 erfc((Q_thr - Q)/(sqrt 2 sigma)), with sigma the ENC and the
trimmed dispersion in quadrature, so that 50 % falls at Q_thr and 99 % at
Q_thr + 2.33 sigma.

6.3 Agreement with the transistors
----------------------------------

The model is compared with the transistors on the charge gain, the row
``model_gain`` (at most 5 %), and on the other figures as printed by the
same bench. The table lists the model bench's figures at each corner.

.. include:: datasheet_model.rst

The model follows the transistors' charge gain to within 1 % at every
corner, including the growth of the amplitude per electron from 200 to
2000 e- that the charge drawn from ``in`` by the pair's tail gives (section
1.23 of the design notes), and their ENC to within 3.5 %, below it at
every corner. Its threshold at code 8 (928 e- at tt, 1131 e- at ss_hot)
lies within 6 e- of the mean of the threshold bench's 30 samples (930 and
1136 e-), and its untrimmed dispersion (138 and 172 e-) about 15 % above
theirs (120 and 150 e-). Its trimmed dispersion (20.8 e- at tt, 28.6 e- at
ss_hot) lies below the samples' 30.2 and 33.7 e-, because it treats the
pixel's offset as one shift of all sixteen codes and leaves out the
mismatch of the steps themselves. It is held to 40 e- at every corner as a
row of the project's own (``model_dispersion``), which watches the corners
without transistor samples. Over the corners the sixteen codes span 810 to
1519 e-, at least 1.2 times six untrimmed sigmas (model bench, sign-off run
of revision a35b342).

6.4 Planted fault
-----------------

The sign-off applies a deliberate slip to a copy of the trim DAC, the gates
of the top bit's two steering switches swapped in the schematic and in the
layout script alike, and requires the row ``hit_typical`` to fail. Code 8
then trips like code 0, about 600 e- low. In the model bench at tt the
model's threshold at code 8 moves from 928 e- to 324 e-, and its trim range
from 1113 e- to -72 e-, because the codes no longer rise in order (model
bench on a patched copy of revision 3207495 against the sign-off run of
a35b342). The sign-off run of revision a35b342 caught it.

7. Typical curves
=================

The figures below come from transistor runs of the whole channel and from
the model.

.. include:: curves.rst

8. Behaviour outside the specification rows
===========================================

The following figures come from ``make behaviour`` on the working tree based
on revision 9d1052d, at trim code 8 and the 33 mV global threshold, on
nominal devices. The uncommitted changes of that tree were the behaviour
report's undershoot search and the pixel's files in progress (the ring, the
logic and their benches), none of them a circuit, layout or bench deck of
the channel. Every block is simulated from
its extracted netlist (the core, the discriminator, the trim DAC and the
injection block, which sits on ``in`` with ``tp_en`` low). The full tables
are in ``doc/behaviour.rst``. The curves of section 7 were made again by
``make plots`` on revision 9025615, but the last three rows of the table
below come from the curve runs of ``make plots`` on revision ad0c4f1 and
are those of the earlier channel (extracted core, discriminator and trim
DAC as schematics, 40 mV global threshold).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Behaviour
     - Figure
     - Corners
   * - Charge threshold at ``vth - vref`` = 33 mV, 0 nA
     - 965 e- at tt, 785 to 1191 e- over the corners
     - all five
   * - Charge threshold at 10 nA
     - 926 e- at tt, 754 to 1137 e-
     - all five
   * - Step of +5 mV on ``vdd``, 1 ns edge
     - +107 mV at ``out`` at tt, 2108 to 2343 e- input-referred, ``hit`` fires
     - all five
   * - Step of -5 mV on ``vdd``
     - -94 mV at tt, 1790 to 2190 e-, no hit
     - all five
   * - Largest leakage step without a false hit, 1 ns edge
     - 0.88 nA at tt, 0.85 nA at ss_hot, 0.91 nA at ff_cold
     - tt, ss_hot, ff_cold
   * - Double-pulse resolution, 1500 e- after 20000 e-
     - 1.85 us (1.76 to 1.95 us)
     - all five
   * - Undershoot after 20000 e-
     - -39 mV at tt, -21 to -80 mV, -545 to -1345 e-
     - all five
   * - Charge threshold of a pulse at the deepest undershoot
     - 1652 e- at tt, 1645 to 1887 e-
     - all five
   * - Peak at 20000 e-
     - 871 mV, 16 % under the line of 1000 e-
     - tt
   * - Time over threshold
     - 19 ns at 1000 e-, 1.58 us at 20000 e-
     - tt
   * - Time walk
     - 108 ns at 1000 e-, 34 ns at 20000 e-
     - tt

A fast step of the supply is seen as a charge. A step of +5 mV gives 2108
to 2343 e-, above the threshold, at every corner. This is more than the
1560 e- that 5 mV on the 50 fF sensor holds, and 380 to 550 e- more than
in the earlier channel. That rise matches 12 to 18 fF more from ``in`` to
ground, about what C_inj adds with its wiring while its bottom plates are
held on ``vss``, but the path was not isolated in a run. The supply of a
matrix must therefore be filtered, or the input referenced to a quiet rail.
A step of leakage faster than the leakage loop (under 4 kHz) appears in the
same way, and 0.92 nA in 1 ns fires ``hit`` at each of the three corners
before the loop pulls ``out`` back.
With the 33 mV global threshold, code 0 trips 6.4 mV above the baseline at
tt (``make plots`` on revision 9025615), where it tripped 2.8 mV below it
in the earlier channel, so no code holds ``hit`` high on the baseline.

8.1 Undershoot after a large pulse
----------------------------------

After a 20000 e- pulse, ``out`` falls back through its baseline about
1.65 us after the pulse starts and undershoots it before the discharge loop
settles. The undershoot is deepest at the fast corners, where the discharge
loop has its least phase margin (50.7 degrees at ff_cold and 10 nA in the
sign-off run), and it is deeper with leakage at every corner. Its duration
runs from the return through the baseline until ``out`` stays within 3.3 mV
of it, one tenth of the global threshold. The leakage loop then leaves a
slow tail, 0.8 to 2.0 mV below the baseline 10 us after the pulse.

A second pulse that starts at the deepest point meets a threshold raised by
490 to 1130 e-. One that starts at the end of the undershoot sees the
threshold of a lone pulse to within 100 e-. Each threshold is bisected in
9 steps and is known to 3.9 e-. The following table gives the undershoot,
its duration and the second pulse's threshold at each corner, with the
threshold of a lone pulse beside it. Times are counted from the start of
the 20000 e- pulse.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 14 14 12 12 12

   * - Corner
     - Leakage
     - Undershoot
     - Deepest at
     - Duration
     - Lone pulse
     - Second pulse at the deepest
     - Second pulse at the end
   * - tt
     - 0 nA
     - -39.2 mV (-806 e-)
     - 1.77 us
     - 0.38 us
     - 965 e-
     - 1652 e-
     - 973 e- at 2.02 us
   * - tt
     - 10 nA
     - -44.6 mV (-916 e-)
     - 1.74 us
     - 0.43 us
     - 926 e-
     - 1730 e-
     - 973 e- at 2.04 us
   * - ss_hot
     - 0 nA
     - -21.3 mV (-545 e-)
     - 1.81 us
     - 0.44 us
     - 1168 e-
     - 1660 e-
     - 1223 e- at 2.10 us
   * - ss_hot
     - 10 nA
     - -24.8 mV (-635 e-)
     - 1.78 us
     - 0.53 us
     - 1105 e-
     - 1691 e-
     - 1191 e- at 2.16 us
   * - ss_cold
     - 0 nA
     - -22.1 mV (-557 e-)
     - 1.76 us
     - 0.36 us
     - 1191 e-
     - 1715 e-
     - 1238 e- at 2.01 us
   * - ss_cold
     - 10 nA
     - -27.0 mV (-683 e-)
     - 1.74 us
     - 0.46 us
     - 1137 e-
     - 1801 e-
     - 1230 e- at 2.08 us
   * - ff_cold
     - 0 nA
     - -65.2 mV (-1068 e-)
     - 1.77 us
     - 0.34 us
     - 785 e-
     - 1645 e-
     - 762 e- at 1.99 us
   * - ff_cold
     - 10 nA
     - -75.0 mV (-1227 e-)
     - 1.74 us
     - 0.74 us
     - 762 e-
     - 1832 e-
     - 824 e- at 2.36 us
   * - ff_hot
     - 0 nA
     - -73.7 mV (-1235 e-)
     - 1.79 us
     - 0.41 us
     - 793 e-
     - 1785 e-
     - 762 e- at 2.06 us
   * - ff_hot
     - 10 nA
     - -80.2 mV (-1345 e-)
     - 1.77 us
     - 0.90 us
     - 754 e-
     - 1887 e-
     - 824 e- at 2.54 us

The threshold at the deepest point is above 1500 e- at every corner, so a
1500 e- pulse that comes 1.76 us after a 20000 e- pulse is missed at every
corner, as the double-pulse resolution above shows.

9. Layout
=========

Each block is drawn by its own gdstk script in ``layout/``, with a
placement table and straight or L-shaped wires between named pins, and has
its own sign-off configuration that runs DRC (KLayout and Magic), LVS and
the row on the block alone. The areas below are the sign-off's
``CELL.area_um2``.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Block
     - Area
     - Matching
   * - core
     - 3836.4 um2
     - pair Ma/Mb ABBA with own dummies, mirror units interleaved in one
       row with dummies at both ends, load reference in the middle of the
       load units, C_F beside the input device over grounded substrate
   * - discriminator
     - 231.2 um2
     - input pair M1/M2 as two fingers each in an ABBA row with
       own-diffusion dummies, mirror M3/M4 side by side, the five tail
       units and their reference interleaved in one row
   * - trim_dac
     - 504.5 um2
     - the 15 units and the reference in one common-centroid row (order 3 2
       3 1 3 2 3 0 R 3 2 3 1 3 2 3), dummies at both ends
   * - inject
     - 86.1 um2
     - the four C_inj units in a square, the switches beside them, ``tp``
       kept away from the bottom-plate riser
   * - sum
     - 4658.2 um2
     -

The extracted wiring of the core is 0.20 fF between ``in`` and ``out``
outside C_F (budget 0.3 fF), 2.73 fF from ``in`` to other nets (5 fF),
5.93 fF on ``out`` (10 fF) and 1.84 fF on the pair's tail (3 fF), from
``make budget`` on revision 25ccb47. Every configuration passed DRC with no
error and matched in LVS in the sign-off run of revision a35b342. The wiring between
the blocks is not drawn yet, and ``circuits/channel.sp`` carries estimated
loads of 1 fF on ``in`` and 2 fF each on ``out``, ``vth``, ``trimp`` and
``trimn`` for it.

.. figure:: core_layout.png

   The core, made by ``make layout-plot`` from ``build/gds/core.gds``.

.. figure:: discriminator_layout.png

   The discriminator.

.. figure:: trim_dac_layout.png

   The trim DAC.

.. figure:: inject_layout.png

   The injection block.

10. Changes from the 65 nm front end
====================================

The channel ports a low-power 65 nm front end, and three changes follow
from SKY130.

The supply is 1.8 V. The cascoded amplifier, the pair and the compensation
source share it, so the compensation source keeps 0.57 V above saturation
and the pair device 0.24 V at the worst corner (rows
``compensation_headroom`` and ``pair_headroom``), and the output swings
about 850 mV above the baseline before it compresses.

The feedback capacitor is one drawable 1 x 1 um MIM unit of 2.65 fF, with
0.20 fF of wiring beside it. A smaller unit is not drawable, so the charge
gain is set by C_F at about 51 uV/e- at tt, and a 20000 e- pulse reaches
the top of the swing.

SKY130's PMOS devices have a subthreshold slope factor of about 2.2 and a
higher flicker noise. The input device therefore reaches only about 16 /V
of gm/ID and the compensation source stays noisy. The ENC at 50 fF and
10 nA is 121 e- at tt and 138 e- at ss_hot with the injection block on
``in``, above the 80 e- aimed at in the stretch row. Its largest terms are the leakage shot noise and the
compensation source (section 1.9 of the design notes).
