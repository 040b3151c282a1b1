=====================================
catchpulse design notes
=====================================

1. Failures met during design
=============================

Each entry gives what failed, the cause and the fix. Unless an entry names a
sign-off run, its figures come from ngspice decks of the block or the
channel at typical (tt, 1.8 V, 27 C), run during design on the circuit as it
stood before the fix. Those decks were kept outside the repository.

1.1 Devices longer than 20 um have no model
-------------------------------------------

An instance of L = 70 um stopped ngspice with "could not find a valid
modelname". The kit's nfet_01v8 and pfet_01v8 length bins end at 20.2 um.
The long mirrors, sources and the compensation source are therefore series
stacks of 20 um segments with a common gate (``nlong100`` and ``plong100``
in the feedback block), and the gm/ID tables of such stacks are extracted as
stacks.

1.2 The PMOS input device cannot reach the planned gm
-----------------------------------------------------

The plan assumed 85 uS at 3 uA in weak inversion. The kit's pfet_01v8 has a
slope factor of about 2.2 above 10 nA per square, so gm/ID stays below
about 16 /V at any practical size, and the input device gives 45 uS. The
rise time and the series noise were taken with this gm.

1.3 Short-channel PMOS devices left the open-loop gain at 67
-------------------------------------------------------------

With the input device and its cascode at L = 0.15 um, r_o was under
0.3 MOhm and the cascode gained only 8, so the charge gain was 36 uV/e-
against 54 uV/e- for an ideal integrator. The input device moved to
L = 0.25 um and the cascode to L = 0.5 um, which raises the open-loop gain
above 1000 and the charge gain to about 50 uV/e-.

1.4 The start-up sense device slowed the output
-----------------------------------------------

The clamp's sense device first had a 4.2 um2 gate on ``out``, which added
about 30 fF and pushed the peaking time to 87 ns. It is now 0.42 by 1 um.

1.5 The load sat in triode
--------------------------

The NMOS cascode gate was one diode of L = 20 um and left 84 mV across the
load. The cascode bias is now three segments in series, which leaves about
0.3 V.

1.6 Reference noise through the 1:10 load mirror
------------------------------------------------

The diode of the load reference contributed as much output noise as the
input device, because the load mirrors it ten times. A filter of four
triode devices and a 0.7 pF MOS capacitor now sits on the load gate line.
The first try tied the filter gates to the reference node, which left them
off and the load gate at 0.46 V. Their gates now go to ``vdd``.

1.7 A long compensation source starves the pair
-----------------------------------------------

A compensation source of 280 um needs a V_SG of 1.39 V at 11 nA, which
pulled X down to 0.41 V and put the pair device Ma into triode. The
baseline then moved by 3.6 mV with 10 nA of leakage. The source is 100 um
long (X at 0.62 V at 10 nA), at the cost of more noise than the plan's line
(entry 1.9).

1.8 A longer pair underdamps the discharge loop
-----------------------------------------------

A pair of 1 x 4 um was tried to lower its drain conductance. Its gate
capacitance on the tail node made the discharge loop ring, with a 17 mV
undershoot after 1000 e- and a peak 65 % above the integrator value. The
pair is back at 1 x 1 um, which keeps the tail node near the plan's rule.

1.9 ENC above the limit at the slow hot corner
----------------------------------------------

The leakage shot noise and the compensation source dominate the output
noise. With the kit's PMOS slope factor the drain noise of the compensation
source is about 0.7 x 2qI even at an inversion coefficient of 11, instead of
the 0.35 x 2qI the plan assumed, and a longer source costs the pair its
headroom (entry 1.7). Three attempts are recorded, each judged by the noise
bench with 10 nA of leakage.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Change
     - ENC at tt
     - ENC at ss_hot
   * - 1
     - First cut: I_fb 2.4 nA, compensation source 70 um, no load filter
     - 157 e-
     - not run
   * - 2
     - Load gate filter, longer load units, compensation source 100 um
     - 142 e-
     - 162 e-
   * - 3
     - I_fb 4 nA (discharge constant about 100 ns), amplifier current
       3.3 uA
     - 128 e-
     - 144 e-
   * - 4
     - Compensation source of 10 to 20 segments in stronger inversion,
       its gate driven from X through an NMOS follower and a 0.84 pF
       filter
     - 127 e-
     - 144 e-
   * - 5
     - Short compensation source (W 2 um, L 2 um, weak inversion) under a
       triode degeneration of ten 0.5 x 20 um segments, then the
       amplifier bias lowered to 320 nA for the power margin
     - 118 e-, then 119 e-
     - 135 e-, then 137 e-
   * - 6
     - Load units and their reference at half width (gm/ID 5 instead of
       8), a fourth cascode-bias segment to keep the load saturated
     - 117 e-
     - 133 e-

Attempt 1 was run with a stand-in discriminator, attempt 2 in the sign-off
run of revision 5a0e439 and attempt 3 in that of revision fb9312a, which
meets the row at every corner on the schematic. A shorter discharge trades
parallel noise against ballistic deficit. At I_fb = 4 nA the typical gain is
49.8 uV/e- and the slow corners keep about 15 % above the 35 uV/e- floor.
The amplifier current is bounded by the power row (9.1 uW at typical).

Attempts 4 to 6 aimed at 10 % of margin before the core is drawn (at most
135 e- at every corner). Attempt 4 was run on copies of the noise bench deck
at tt and ss_hot with the changed netlist, kept outside the repository.
Attempt 5 was run with ``signoff sim`` on the noise bench at tt and ss_hot
on revision 4e9d675, and attempt 6 on revision 5b57f37, where the other
corners gave 115 e- (ss_cold), 104 e- (ff_cold) and 120 e- (ff_hot). A noise
breakdown of the same deck at ss_hot before attempt 4 gave, in e- rms at the
output divided by the gain, 84 from the leakage, 82 from the compensation
source, 41 from the load, 39 from the pair side Mb, 35 from the input
device, 26 from each tail unit and 25 from Ma. Attempt 4 failed for the
reason given in entry 1.15. A faster discharge (I_fb of 6 nA) was also run
at ss_hot on the scratch deck and gave 137 e- with the gain down to
37.9 uV/e-, under the 38.5 uV/e- aimed at, so it was not taken.

1.10 Long narrow devices fail the slow corner
---------------------------------------------

At the ``ss`` corner every run stopped before the operating point, because
the kit's binned parameters for W = 0.42 um at L = 20 um (and nfet_01v8 at
L = 19 um) interpolate to a negative Pclm, which BSIM4 rejects as fatal. All
20 um units are 0.5 um wide, which lies in the same bin away from its
corner.

1.11 Discriminator output stuck far below the inverter
------------------------------------------------------

With a plain mirror load the preamplifier output idled at the tail voltage,
0.7 V below the first inverter's trip, and nothing fired up to 30 mV of
overdrive. A diode-connected PMOS clamp on the output now holds it about
0.2 V below the trip. The DAC switches were shortened to L = 0.15 um and the
mirror to L = 2 um to keep the output node near 15 fF.

1.12 Trim step larger than planned
----------------------------------

The discriminator pair reaches gm/ID of 23 /V, not about 30, so one trim
step is 4.7 mV (about 95 e-) at I_u = 16 nA instead of 3.6 mV. The unit was
kept at 16 nA for the trim range at -20 C. The quantisation then adds about
27 e- rms to the trimmed dispersion.

With the degenerated compensation source the untrimmed spread fell to
154 e- rms (threshold bench, 30 samples at tt, ``signoff sim`` on the
circuits of revision 5b57f37 with the 16 nA unit), so the step was chosen again against that
range. The trim covers plus and minus 7.5 steps, and the step scales with
U_T, so at -20 C it is 0.84 times the typical one. Plus and minus 3 sigma at
-20 C then needs a step of at least 73 e- at typical. The unit is now 13 nA
(a step of about 77 e-), which gave 27.9 e- rms trimmed and 153.8 e- rms
untrimmed over the same 30 samples, with codes 3 to 10 chosen and no wrong
decision on the 800 e- and 1200 e- pulses.

With the core drawn, the sign-off run of revision 7aa672b gave 227 e- rms
untrimmed and 25.4 e- rms trimmed with the 13 nA unit, codes 2 to 13
chosen. The larger spread comes from the extracted core's devices, whose
mismatch is drawn device by device, with the pair and the input device
split into fingers. Against 227 e- the same rule needs a step of at least
108 e- at typical, so the unit is now 18 nA (about 107 e- a step), which
costs 0.14 uW and adds about 9 e- rms of quantisation. The sign-off run of
revision 0269f9d gave 31.7 e- rms trimmed and 229.9 e- rms untrimmed.

1.13 DC sweeps under the sign-off's compatibility mode
------------------------------------------------------

The sign-off runs ngspice with ``ngbehavior=hsa``, under which every point of
a DC sweep of the channel needed gmin stepping (46 s for 200 points against
4.6 s without). The threshold bench therefore finds DC trip points with a
slow ramp of ``vth`` in a transient, at 1 mV/us.

1.14 Bench traps
----------------

The noise bench first saved only ``v(out)`` for the transient, and the
later ``.noise`` then had no data. The deck now deletes its save list after
the transient. The power row carries no leakage condition, so its deck sets
10 nA itself. The stability bench instantiates the blocks one by one to cut
the loops, so an intact channel sits beside it, which both pulls in the
core's schematic and shows that the probes leave the operating point alone.

1.15 A long compensation source is noisy where the shaper looks
---------------------------------------------------------------

Stacks of 10 to 20 segments, with their gate moved down by a follower so
that they ran in stronger inversion, left the ENC unchanged (attempt 4). The
noise breakdown put nearly all of the source's noise in the segment at the
drain end. Above about 100 kHz the gate capacitance of each 0.5 x 20 um
segment (about 80 fF) grounds the inner nodes of the stack, so at the
shaper's frequencies the source behaves as its last segment alone, in
moderate inversion. The source is now one short device in weak inversion
under a degeneration of ten triode segments with their gates on ``vss``,
which lowered the ENC at ss_hot by 9 e-. The follower and its filter were
removed.

1.16 Less cascode-bias current put the load in triode
-----------------------------------------------------

Halving the width of the cascode-bias devices M6a and M6b for power
moved ``vcn`` down, left the load node at 0.18 V and cost 6 % of gain at
typical and 5 e- of ENC at ss_hot. The bias branches keep their current,
and the power margin comes from the amplifier bias instead (320 nA in
place of 340 nA, 8.6 uW at typical).

1.17 Half-width load units at the edge of saturation
----------------------------------------------------

At half width the load units need more V_DS, and with three cascode-bias
segments the load node sat at 0.28 V against a BSIM saturation voltage of
0.32 V, which cost 1.2 % of gain at ss_hot. A fourth segment in the
cascode-bias stack raises ``vcn`` to 1.05 V and the load node to 0.34 V at
typical, which restores the gain (39.7 uV/e- at ss_hot, pulse bench with
``signoff sim`` on revision 5b57f37).

1.18 Damping alone misreads the amplifier and leakage loops
-----------------------------------------------------------

Once the core is drawn, only its flat extracted subcircuit is in a bench's
netlist, so the loops can no longer be cut between ``csa`` and
``feedback``. The stability bench now injects an AC current at ``in`` of
the intact channel. The damping of the closed-loop pole pair was tried for
every loop first, and gave about 89 degrees for the amplifier loop at
ff_cold against 80.6 degrees by double injection, and can never exceed
90 degrees for the leakage loop, whose double-injection margin is 90 to
92 degrees. Damping is therefore kept for the discharge loop only. The
amplifier margin is taken from the return ratio of the input device, from
the input impedance against the input capacitance at 10 GHz, and the
leakage margin from the return ratio of ``v(out)`` against its plateau
between the two loops. ``make stability-compare`` runs both benches on the
schematic at tt and ff_cold. On revision 28a7715 the new figures lay 0.9 to
2.2 degrees above double injection for the amplifier and discharge loops
and within 0.6 degrees for the leakage loop.

1.19 Saturation voltage of a stack
----------------------------------

The headroom rows need the saturation voltage of the compensation source,
a short device under ten triode segments, and of the pair device Ma. BSIM's
``vdsat`` reads 46 mV in weak inversion, and a line fitted to the output
characteristic at full supply put Ma at 0.24 V because of DIBL. The
headroom bench ramps the drain of a replica of each in a transient and
takes the voltage at which the current falls 2 % below the line through its
currents at 2 and 3 times that voltage, which gives about 3.9 U_T in weak
inversion. A DC sweep was avoided for the reason of entry 1.13. The tail
node lies inside the feedback block, so the bench rebuilds it with a
replica pair and tail, which matched the schematic's tail to 0.02 uV.

1.20 Core layout
----------------

The core measures 66.2 x 58.0 um. The pair is drawn as two 0.5 um fingers a
side in an ABBA row, the input device as four fingers of 3 um, and both
MOS capacitors of C_X share one gate bar. LVS merges each group as parallel
devices, so the schematic keeps one device each. The met4 strap from the
top plate of C_F must cross the 0.14 um margin of the bottom plate, so one
extracted capacitance between ``in`` and ``out`` remains beside the MIM
device. ``make budget`` on revision 7aa672b gave 0.19 fF between ``in``
and ``out`` outside the MIM device (budget 0.3 fF), 2.68 fF from ``in`` to
other nets (5 fF), 5.82 fF on ``out`` (10 fF) and 1.68 fF on the tail node
``xfeedback_tail`` (3 fF). Without the estimated wire loads of the
schematic the gain at tt rose from 49.7 to 52.1 uV/e- (core_gain, signoff
run of the core's configuration on revision 7aa672b).

1.21 Schematic faults of a drawn block go unseen
------------------------------------------------

Once the core had a layout, the planted faults that patched
``circuits/feedback.sp`` (the pair's gates swapped, the start-up clamp tied
to ``vss``) no longer failed their rows, because the benches simulate the
extracted layout and not the patched schematic. The clamp fault now patches
the schematic and the drawn core alike, and still fails the startup row
(6000 us at tt, ``signoff sim`` of the patched tree). The swapped pair gates
are a schematic slip that LVS finds against the layout, so that fault moved
to the core's configuration. The hit rows are guarded by a fault in a block
that is not drawn, the discriminator's inputs swapped, which gave 4 wrong
decisions at tt. Once the discriminator and the trim DAC were drawn too,
the same held for their faults (section 1.34).

1.22 Crossings of the operating ranges
--------------------------------------

``make crossings`` ran the shortest benches at eight crossings of process,
supply, temperature and passives on revision 0269f9d, with the core
extracted, and every binding row was met (``doc/crossings.rst``). The least
discharge margin lies at ss with 1.7 V, -20 C and low passives (53.2
degrees at 10 nA), below the 56.7 degrees of ff_cold, the worst sign-off
corner. The highest ENC (132.9 e-) and the lowest gain (40.6 uV/e-) lie at
ff with 1.7 V, 70 C and high passives, and the highest INL (1.42 %) at ss
with 1.7 V, -20 C and low passives. A first run on revision 8e5e2ae, on the
schematic before the noise work, put the ENC at 144.6 e- at that ff
crossing.

``make crossings`` ran again on revision 3207495, with every block drawn,
the injection block on ``in`` and the blocks' own delay and isolation
benches added, and every row was met at all eight crossings. The least
discharge margin is 47.8 degrees at ss with 1.7 V, -20 C and low passives
(10 nA), 2.9 degrees below the 50.7 degrees of ff_cold; the wider pair took
about 5 degrees at both. The highest ENC (137.9 e-) and the lowest gain
(39.7 uV/e-) lie at ff with 1.7 V, 70 C and high passives, the longest
discriminator delay (69.4 ns) at ss with 1.9 V and 70 C, and the largest
open injection charge is 0.28 e-.

1.23 The model missed the large-signal gain at ff_cold
------------------------------------------------------

The model (``catchpulse/model.py``) integrates the node equations of the
amplifier and the pair over the pulse bench's charges and fits the same line
as the pulse bench. Its parameters come from the model bench's block runs at
the corner. The transistors' amplitude per electron grows with the charge
(60.2 uV/e- at 200 e- against 66.3 at 2000 e- at ff_cold), and the fitted
slope lies above every single amplitude. The first model followed the
small-signal shape to within 1 % at every corner but reproduced only about
half of this growth. Each attempt was run with ``signoff sim`` on the model
bench at ff_cold, the worst corner, on the working tree; attempts 1 to 3
before the commit that added the model, attempt 4 before the commit that
added the tail coupling.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change to the model
     - Model gain at ff_cold
     - Error
   * - 1
     - pair as Mb cut off by a lagging tail, gain-bandwidth product at four
       output levels
     - 63.29 uV/e-
     - 5.37 %
   * - 2
     - gain-bandwidth product at twelve output levels, 0 to 300 mV
     - 63.38 uV/e-
     - 5.21 %
   * - 3
     - input device as an exponential in weak inversion (gm/ID of 19 /V)
     - 63.40 uV/e-
     - 5.18 %
   * - 4
     - tail as a node charged by the exponentials of Ma and Mb and lifted by
       Ma's gate, and the charge that the rising tail draws from ``in``
       through Mb
     - 66.31 uV/e-
     - 0.84 %

Cause. A charge balance of the input node of a 2000 e- pulse at ff_cold (a
transient of the channel run by hand with plain ngspice, the MIM device's
current, Mb's drain current and the tail saved) left 243 e- more at the
peak than the detector gave, and the surplus followed the tail's rise at
about 4 e-/mV at every time and at both 200 and 2000 e-. It is a
transcapacitance of Mb in the kit's model: Mb alone, its source stepped
(the model bench's pair run at ff_cold), draws 0.84 fF of charge per volt
on its source out of its drain at its rest current of 2 nA, falling as about
the 0.24th power of its current as it turns off. A real capacitor would push charge
into ``in``; this one pulls it out, so it adds to the detector's charge.
The first model's linear tail lag, fitted to the closed loop's admittance,
had folded this coupling into a slower pole; it saturated with Mb's
current, while the coupling keeps drawing charge as the tail rises with a
large pulse. The same fit had also left out the tail's step under Ma's
gate capacitance, about a quarter of a fast step of ``out``.

Fix. The model bench drives ``out`` with ``in`` held, both through 1 F,
and fits the current into ``in`` as
(2 g_f - s C_u)(2 g_f + s C_ot)/(4 g_f + s C_t), to within 1 % from 0.3 to
30 MHz at every corner; a run of Mb's fingers alone gives the fall of the
coupling with the current. The closed loop's input capacitance is now read
with this admittance taken out. With the tail as a node and the coupling
fading as (i_b/I_f)^gamma, the gain error after attempt 4 is 0.98, 0.67,
0.33, 0.84 and 0.87 % at tt, ss_hot, ss_cold, ff_cold and ff_hot, and the
model's amplitude per electron runs from 60.4 to 65.9 uV/e- over 200 to
2000 e- at ff_cold against 60.2 to 66.3 on the transistors (model bench at
each corner, working tree before the commit that added the coupling). The
row ``model_gain`` is met at every corner and has left the pending list.

1.24 Discriminator banks and DC sweeps
--------------------------------------

The model bench first swept ``vth`` in a DC analysis over sixteen copies of
the discriminator and the DAC, and every point went through gmin stepping,
as in 1.13. The bench ramps ``vth`` in a slow transient instead, at
1 mV/us, as the threshold bench does.

1.25 Fast steps of the supply and of the leakage fire hit
---------------------------------------------------------

``make behaviour`` on revision b98a9e7 found that a step of +5 mV on
``vdd`` with a 1 ns edge fires ``hit`` at every corner, about 1700 e- at the
input, and that a leakage step of about 1 nA in 1 ns fires it as well. The
cause of the first was not isolated in a run (``v(in)`` was not saved). The
likely one is that the input device's source sits on ``vdd`` while the loop
holds its gate, so ``in`` follows the supply and the sensor's charge is
integrated, since 5 mV on 50 fF alone is 1560 e-. A leakage
step faster than the leakage loop (under 4 kHz) is integrated in the same
way until the loop catches up. No row of the specification covers either
case, and the channel is unchanged. A matrix would filter the analog supply
of the input devices or reference the sensor to it, and the datasheet
states both limits. The same run put the trip point of code 0 at 2.8 mV
below the baseline at tt, so the global threshold must keep the trimmed
codes above it.

1.26 Threshold dispersion at the slow hot corner
------------------------------------------------

The trimmed dispersion was 31.7 e- rms at tt and 42.9 e- at ss_hot over
the same 30 samples (``signoff sim signoff/catchpulse.toml threshold
--corner ss_hot --samples 30`` on revision 9f2b296), against 40 e-. One
trim step was about 107 e- at tt and 146 e- at ss_hot, where the gain is
lower and U_T larger, and the quantisation of the step alone gives
step/sqrt(12), 42 e- at ss_hot. The step could not shrink while the
untrimmed spread (230 e- at tt, 286 e- at ss_hot) needed the range.

Banks of 30 extracted cores and of 30 discriminators with their DACs at
code 8, run with plain ngspice at tt with the sign-off's mismatch header,
split the spread. The baseline moved by 6.1 mV rms (7.4 mV with another
seed), almost all from the transconductor pair, whose 0.5 um fingers sit
where the kit's threshold mismatch grows fast with narrowing width: a
diode-connected nfet_01v8 of 0.5 x 1 um at 2 nA spreads by 7.3 mV rms, one
of 1 x 1 um by 4.5 mV. The discriminator's trip point moved by 4.9 mV rms,
most of it from the mirror M3/M4 of 1 x 2 um.

The table gives each attempt with the run that judged it. The figures of
attempt 1 come from ``signoff sim`` of the threshold bench over 30 samples, on the
working tree before the commit that drew the discriminator (discriminator,
trim DAC and injection block as schematics at ss_hot; at tt the core, the
trim DAC and the injection block were drawn). With every block drawn, the
sign-off run of revision a35b342 gave 33.7 e- at ss_hot and 30.2 e- at tt,
with 150 e- and 120 e- untrimmed, and the row is met at both corners.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Attempt
     - Change
     - Untrimmed, ss_hot
     - Trimmed, ss_hot
     - Trimmed, tt
   * - 0
     - none (revision 9f2b296)
     - 286 e-
     - 42.9 e-
     - 31.7 e-
   * - 1
     - pair fingers 1 um wide (Ma and Mb W = 2 um), discriminator mirror
       L = 4 um, trim unit 12 nA, global threshold 33 mV
     - 155.4 e-
     - 31.9 e-
     - 23.8 e-

The wider pair brought the baseline spread of the bank to 3.3 mV rms
(4.4 mV with the second seed) and the longer mirror the discriminator's to
3.3 mV (a mirror of 2 x 4 um gave 3.2 mV, and a pair of 8 x 2 um with it
2.6 mV, which would have loaded ``out``). The untrimmed spread then needs a
smaller range, and the unit fell from 18 to 12 nA, about 97 e- a step at
ss_hot. The wider pair costs discharge margin: at ff_cold and 10 nA the
stability bench gives 50.9 degrees (49.9 under mismatch), down from 56.7,
and the amplifier loop 69.8 degrees, down from 79.4, with the injection
capacitance on ``in`` as well (``signoff sim`` of the stability bench at
ff_cold on the same tree).

1.27 The global threshold moved with the smaller trim unit
----------------------------------------------------------

With the 12 nA unit and the injection capacitance on ``in``, the untrimmed
threshold at tt moved from about 1000 e- to about 1150 e- at 40 mV of
global threshold. At ss_hot it would have sat about 400 e- above the target
and used most of the trim range below code 8. The fixture's global
threshold is now 33 mV above ``vref``, which puts code 8 near 1000 e- at
tt and leaves about six steps below it at ss_hot.

1.28 The threshold bench spent most of its time on DC ramps
-----------------------------------------------------------

A sample took about 2 minutes of one core, and more than half of it went
into sixteen DC ramps of ``vth`` over 0.4 V. The DC thresholds only choose
the code nearest the target, and they rise with the code, so the bench now
bisects over the codes (seven ramps at most, with code 8 for the pulse
excess) and ramps over 0.2 V at the same 1 mV/us, which still holds every
trip point. The repeat check that guards the mismatch draw now measures
code 8 again at the end of the sample.

1.29 Test-pulse injection
-------------------------

The injection block was drawn with its four MIM units in a square and the
switches beside them. The first bench integrated the current of the source
that holds ``in`` with ngspice's ``integ()``, which was wrong by tens of
electrons after each breakpoint because the simulator takes first-order
steps there (a ``tp_en`` toggle read 175 e- where the wiring gives 24 e-).
The bench now feeds that current into a capacitor of 0.16 fF, so the
simulator integrates it with its own steps and ``v(q)`` is the charge. Steps
longer than 20 ps rang on the bottom plates and overstated the open charge
by about 14 %. The open charge is set by the wiring, not the switches: 0.045
e- on the schematic and 0.88 e- extracted at tt, most of it ``tp`` coupling
to the bottom plates, so the ``tp`` riser was moved 1.2 um away from the
bottom-plate riser, which cut that coupling from 0.21 to 0.14 fF.

With ``in`` held, the edge of ``tp_en`` alone drives a brief spike of 690
to 1410 e- into ``in`` while the switches change state, which settles to
about 27 e- through 3.5 aF and 6 aF of wiring from ``tp_en`` and its
complement. On the channel this spike fires nothing: the injection bench
toggles ``tp_en`` at ``tp`` = 0 V at every corner and both leakage ends.

The channel's injection deck failed three times before it ran: the
fixture's ``{ileak}`` needs the rows' leakage condition, so its rows carry
one; a ``save`` ahead of the AC run dropped the current that gives C_inj;
and ``alterparam`` does not expand a vector, so V_tp passes through a
control variable set with ``$&``.

The extracted injection capacitance holds 0.96 fF of wiring between ``in``
and the bottom plates beyond the four units, so an injected pulse gives
about 9 % more output than C_inj V_tp of the kit's model at tt. The
equalisation takes its charge from the typical C_inj, and a chip would set
this scale once against a known source.

1.30 Minimum-length gates in the layout scripts
-----------------------------------------------

The primitive that draws finger rows puts a 0.33 um li pad on each contact
region, which leaves 0.12 um between neighbouring pads at L = 0.15 um,
under the 0.17 um li spacing. The injection block and the discriminator
therefore draw their switches and inverters with a one-gate primitive of
0.36 um contact regions, and the trim DAC's switches and the injection
block's hold switch are rows of minimum-length fingers with 0.17 um of li
over the contacts. Both primitives are shared from the layout module.

1.31 Trim DAC drawn
-------------------

The sixteen strips of the units and the reference sit in one row in the
order 3 2 3 1 3 2 3 0 R 3 2 3 1 3 2 3, so bits 1 to 3 have their centroid at
the centre, with own-diffusion dummies at both ends. The first DNL bench saw
code 8 still moving by 0.37 LSB at the end of its window: the trapezoidal
method left the edge current of the switch gates ringing in the source
current. The bench now uses the gear method and a maximum step of a
twentieth of a code window. DRC found the implants of the dummies and the
units 0.3 um apart, the left dummy's gate contact 0.23 um from the tap, a
met1 notch at the reference's drain, and the inverter gate contacts 0.21 um
from the tap, each fixed in the script.

1.32 Discriminator drawn
------------------------

After the first extraction the delay rose to 72.7 to 80.9 ns and failed at
ss_hot. The first inverter is starved at 60 nA, so the capacitance of its
output ``hitb`` sets the delay, and the first drawing put each inverter's
NMOS 6 um below its PMOS, 1.5 fF of wire on ``hitb``. Each NMOS now sits
under its PMOS on one gate bar, which cut ``hitb`` to about 0.6 fF and the
delay at tt from 78 to 62 ns. Short li drops between pads closer than
0.5 um left notches under the spacing rule and are drawn at pad width.

1.33 C_inj behind the hold switch broke the stability bench
-----------------------------------------------------------

The sign-off run of revision 25ccb47 gave no stability figure at tt,
ss_hot, ss_cold and ff_hot. The stability bench reads the input
capacitance where every loop has died, over the top decade of its sweep
(1 to 10 GHz), and requires it to vary by less than 2 %. With the
injection block on ``in``, C_inj reached ``in`` through the hold switch,
about 0.9 kOhm at W = 1 um, so the capacitance at ``in`` fell from 85.4 fF
at 1 GHz to 82.0 fF at 10 GHz at tt (4.2 %); at ff_cold the stronger switch
kept it inside. A schematic with W = 6 um met the check at tt and ss_hot,
and W = 1 um missed it by the same amount (``signoff sim`` of the stability
bench). The hold switch is now four fingers of 1.5 um under the edge of the
bottom plate, about 150 Ohm. It also holds the plates stiller while ``tp``
moves: the open charge of the isolation bench fell from 0.88 to 0.21 e- at
tt (``signoff run signoff/inject.toml`` on the working tree before the
commit that widened the switch). The same run found the planted trim fault
no longer applied, because the comments on its switch lines had changed
with the 12 nA unit; the patch was made again from the current files.

1.34 Faults of the drawn discriminator and trim DAC
---------------------------------------------------

With both blocks drawn, a patch of ``circuits/discriminator.sp`` or
``circuits/trim_dac.sp`` alone no longer reaches the channel's benches,
which simulate the extracted blocks. Both faults are now one slip in both
views, rebuilt with ``make layout``: the discriminator's pair fingers join
each other's gate bar, and the top trim bit's switch column takes its gates
the other way round. On patched copies the channel bench at tt gave 1 wrong
decision at each leakage end for each of them, against none without them
(``signoff sim`` of the channel bench), and the sign-off run of revision
a35b342 caught both. The trim DAC's own configuration holds a layout fault
that a designer could draw, a unit of the top bit with its drain on the
bit 2 sum line, which LVS reports as 2.5 and 3.5 um of unit width on those
lines against 2 and 4 um.

1.35 The curve runs after every block was drawn
-----------------------------------------------

``make plots`` stopped twice on the drawn channel. The trim curve's command
still printed through a function that an earlier clean-up had moved to the
post-processing module, and it now prints through that module. The report
then found no list of schematic cells in the model run's output, because
signoff names its netlists "configured" once no block is a schematic, and
the report now reads that line as every block extracted.

1.36 The ring's first cuts
-------------------------

The ring went through five failures before the three-stage design of
``circuits/tot_osc.sp``, each seen in ``signoff sim`` runs of the osc bench
at tt during design.

- A starving device below the stage's switch shared its charge with the
  output at every fall, so the ring ran near 1 GHz at a small swing with
  about 30 uA of crossbar current. The starving device now sits between the
  output and the switch.
- Both sides starved, with a local PMOS diode, swung only 0.1 to 0.85 V,
  because the PMOS mirror was too weak, and pulling the diode node to
  ``vssd`` at the stop shorted the diode (36 uA stopped). Only the
  pull-downs are starved now, so the ring needs no local bias branch and a
  stopped ring draws leakage alone.
- Three inverters on the ring node cost about 2.5 uA of crossbar current,
  and one inverter gave a 0.5 ns rise. ``clk`` is now taken from n1
  through two inverters.
- A stop window of n2 low and clk high, through a slow ratioed gate,
  closed about 1 ns before clk fell, and one stop in the sweep took 1.09
  periods. The window is now clk high alone, and the worst stop is 0.82
  of a period.
- A foot of 0.5 um units against branches drawn as one device with two
  fingers gave a mirror ratio of 199 to 272 over the corners. Each branch
  is now two repeated instances of the foot's unit, which gives 227 to 237
  (a DC run of the mirror at each corner, outside the repository).

At a 1 ns largest time step the ring read 197 MHz where 5, 20 and 50 ps
steps agree within 0.1 MHz. The osc bench therefore runs the ring at 20 ps
and the runt sweep at 50 ps.

1.37 Pixel logic
----------------

Icarus 13 returned 1 from ``$isunknown`` on a concatenation of known
values, so the reset checks of the logic bench use an XOR reduction
instead. Yosys's ``insbuf`` put four buffers on the trim outputs until
``opt_clean -purge`` ran before it (973 to 958 um2 of cells). The bench's
ideal ring first made no edge after ``en`` fell, so removing the
saturation gate failed nothing; its ring can now run one period late, and
the same removal fails five checks. Of 19 slips tried on copies of the
RTL, 18 failed the bench. The one that passes drops ``shutter`` from
``en``, which changes nothing, because ``seen`` already clears at the
shutter's fall.

1.38 The pixel bench's hand-over
--------------------------------

The first sequence of the pixel bench gave every chain operation a
hand-over pulse. A configuration right after a readout then shifted 18
times, because ``shift`` stays set until the shutter opens, and the new
word landed one place off, as reading the sequence against the logic's
hand-over rule showed before any run. The sequence now gives the hand-over pulse only to the first chain operation
after the reset or a frame.

1.39 The behaviour report on the drawn channel
---------------------------------------------

The report's reader of the threshold bench rejects any line it does not
list, and the bench had gained three injection figures since the report
last ran, so ``make behaviour`` would have failed at its end. The reader
now lists them. The report also named the revision read after its runs,
which a commit during the 21-minute run would have made wrong, and it now
reads the revision before them.

1.40 The first runs of the pixel bench
--------------------------------------

The first run at tt, with ngspice's default truncation tolerance and a
1 ns largest step, read 293 counts for a hit of 34 ring edges, and the ring
ran at 176 MHz against the osc bench's 195 MHz. The counter's flip-flops
toggled falsely on steps that skipped their internal transitions. A run of
the first frame with ``option trtol=1`` and a 2 ns largest step read 38
counts for 38 edges at 198 MHz, and the bench now runs so. Its cost is about
45 CPU-minutes a corner, about half in the ring and a third in the chain's
shifts, which is why the frames follow each other as closely as the
channel's recovery allows and the held hit is a 5000 e- one.

The five-corner run on the working tree of revision 3dc7c17 (``signoff
sim`` of the pixel bench) then gave:

- every time-over-threshold count within one of round(f_osc t_hit) at tt,
  ss_hot and ss_cold, and every word of the chain intact at every corner;
- event counts of 4, 7, 4 and 9 for three hits at tt, ss_hot, ss_cold and
  ff_hot. ``hit`` rises in about 6 ns at the logic's input, and the event
  clock NOT hit AND seen pulsed once when ``seen`` rose while the slow hit
  still read low at the clock gate. The event clock is now NOT hit AND
  shutter; ``seen`` still holds the counter cleared until the first hit;
- one ``clk`` edge 0.4 to 0.9 ns after the shutter's fall in the held
  frame, the last edge of a stop that the ring's latch allows within one
  period. The bench now counts an edge as stray only after that period;
- idle power of -0.14 to 0.23 uW over a 0.25 us window just after the
  shutter's rise, where the charge that the shutter's edge couples into
  ``vddd`` was still returning. The window now runs from 0.5 to 1.4 us
  after the rise;
- at ff_hot, a count of 0 for the 1500 e- frame, whose ``en`` rose only at
  the fall of ``hit``, not explained by the records that the bench saves;
- 46.6 uW of digital power while counting at tt, against 40 uW (attempt 1
  on the counting power row).

1.41 False counts from the simulator's time step
------------------------------------------------

The wrong counts of section 1.40 came from the simulation, not from the
circuit. Runs of the ring and the mapped logic alone, with an ideal
250 ns hit at ff_cold (debug decks outside the repository, each settled
against one reference), gave:

- 64 counts for 53 ring edges with ``trtol=1`` and a 0.5 ns largest step,
  and 110 with Gear integration, ``reltol=3e-4`` and a 2 ns largest step.
  In the Gear run the first flip-flop also toggled on some falling edges
  of ``clk``;
- 54 counts (53 by the edges and the ring's own frequency) in the
  reference, Gear with ``reltol=1e-4`` and a step forced to 10 ps over the
  hit (150118 points, 45 minutes), and the same count at every other
  setting tried whose step stayed under about 0.25 ns while the ring ran,
  and with ``reltol=1e-4`` at either integration method.

In the whole pixel at ff_hot, ``seen`` missed the first hit: one 0.8 ns
step carried the slow ``hit`` edge across the flip-flop's clock inverters
and left its master overwritten. With ``hit`` buffered, one 1 ns step later
carried the buffer's whole output edge and ``seen`` again missed a hit
(the 20000 e- frame at ff_cold). The truncation-error control of ngspice
45 does not reject these steps with the kit's models.

The pixel bench therefore holds the step under 0.2 ns where it matters
and nowhere else: a pacer, a sine on a capacitor of its own whose
amplitude follows ``en`` and each edge of ``hit``, sets the step to about a
tenth of its 1.4 ns period. Against a global 0.1 ns step it costs 77
instead of 76 points a ring period and adds none between hits. KLU solves
the matrix in about two thirds of the time of the default solver. The
frames now also take the next configuration in through the readout of the
frame before, so the chain makes one pass a frame.

``hit`` itself rises in 6 to 10 ns from the discriminator's last
inverter, beyond the library's largest input slew of 1.5 ns, and clocks
both ``seen`` and the event counter. The netlist generator now puts one
sky130_fd_sc_hd__buf_1 on it, as the flow's port buffering will.

The five-corner run of the pixel bench with the pacer, the buffer and the
6.5 nA reference of section 1.42 (``signoff sim`` of the working tree
committed with this note) read every time-over-threshold count within one
of round(f_osc t_hit) at every corner, every word of the chain intact, no
``clk`` edge while the shutter was closed, and 0 for the masked pixel. It
took 27 to 35 minutes a corner. Event mode read 3 at tt, ss_hot and
ff_cold, but 7 at ss_cold and 5 at ff_hot (attempt 3 on ``tot_codes``).
The run of ``.ci/run`` on a fresh clone of c3f5575 gave the same figures.
A run of the event frame alone at ss_cold, from a fresh configuration,
read 3 and clocked the counter only at the falls of ``hit``. Reruns of the
whole sequence up to the end of the event frame at ss_cold and ff_hot,
saving the counter's stage clocks and bits (debug decks outside the
repository), show the extra counts: in each, a counter flip-flop whose
clock did not move flipped in the first step after ``hit`` began to fall
(bit 2 at ss_cold, bit 0 twice at ff_hot), a step of 0.8 to 0.9 ns that
followed steps of 1.5 to 2 ns while ``hit`` stood high. The buffered
``hit`` and every saved stage clock stood still in that step, which points
to the simulation again, not the circuit. The pacer
follows only the edges of ``hit`` and engages once it moves; a pacer that
follows the level of ``hit``, so that a fall always starts under short
steps, is the next change, at about 1.8 us more of paced time a corner.
The row has had its three attempts in this step and stays pending.

1.42 Counting power, attempt 2
------------------------------

Attempt 1 was the ring and ripple counter of section 1.36 at 9 nA of foot
reference: 46.9 uW at tt and 201 MHz, 0.23 pJ a count. About a quarter is
the ring and its output inverters; the rest is the logic, in which the
first flip-flop, the three gates of its clock path and the count's fan-out
into the chain multiplexers and the saturation gate switch at every
period. Attempt 2 lowers the foot reference to 6.5 nA. The ring then runs
at 122.7 to 189.9 MHz over the corners (150.8 at tt, ``signoff sim`` of
the osc bench at every corner on the working tree committed with this
note), still inside 100 to 400 MHz, and one count is about 83 e-
at tt, under the channel's ENC. The energy a count is unchanged; the
power follows the frequency: 34.9 uW at tt in the five-corner run of the
pixel bench above, against 40 uW, so the row is met.

1.43 Two results stated for bench conditions only
-------------------------------------------------

Two figures of the README held only under their benches' conditions, which
the README did not name. Decks outside the repository, not rerun for this
note, gave:

- Counting power. The pixel bench simulates the logic's cells from the
  kit's SPICE netlists, which carry no junction areas or wiring. With the
  cells from their layouts and their parasitic capacitance, the pixel drew
  52.5 uW from ``vddd`` at tt while ``en`` was high (63.5 uW at ff_hot).
  The ring and logic alone drew 32.9 uW from the cells' netlists and 52.1
  uW with their parasitics, at the same ring frequency.
- Discriminator delay. The delay bench sinks ``trimp`` and ``trimn`` with
  ideal 135 nA sources. With the trim DAC as the channel instantiates it,
  at ss_hot and code 8, the delay at 10 mV overdrive was 103 ns, against
  73 ns for the same deck with ideal sinks. The DAC's own load on those
  nodes is the difference.

The README now names both benches' conditions and says that, with the
cells' parasitics and with the trim DAC in place, the counting power misses
40 uW and the delay misses 80 ns. No circuit, bench or limit is changed
here.

2. Cases checked and found not to hold
======================================

2.1 Mismatch draws across ``reset``
-----------------------------------

A threshold search changes the trim code and the charge with ``alterparam``
and ``reset`` in one ngspice process, and a redrawn mismatch at each
``reset`` would mix several pixels in one search. With ngspice 45 and the
kit's mismatch models the draw after ``reset`` equals the first one, even
after ``setseed`` with another seed, so the case does not hold here.
``tests/test_mismatch_reset.py`` runs a diode-connected nfet_01v8 at two
seeds and across a parameter change with ``reset``, and requires the same
operating point to 1 uV. The threshold bench still restores the sample's
seed before every ``reset`` and fails a sample whose DC trip point at code 8
moved by more than 0.2 mV by its end.
