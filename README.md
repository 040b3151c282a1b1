# catchpulse

catchpulse is the readout channel of one pixel of a hybrid pixel detector, on
SKY130 with the 1.8 V devices (nfet_01v8 and pfet_01v8). A charge-sensitive
amplifier integrates the electrons from a 50 fF sensor on a MIM feedback
capacitor. A transconductor discharges the capacitor at a fixed slope and
absorbs up to 15 nA of sensor leakage through an integrating loop, so the
baseline does not move with leakage. A discriminator with a 4-bit trim DAC
compares the amplifier output with a global threshold, and `hit` stays high
while the pulse is above it. A test-pulse injection block beside the channel
puts a known charge on the input, so that a chip can equalise the thresholds
of its pixels.

The pixel measures its charge by time over threshold. While `hit` is high,
a current-starved ring oscillator on the digital supply (`vddd`, `vssd`)
clocks a 10-bit ripple counter in the pixel logic, which also holds the
pixel's configuration and hands the count to a readout chain that runs
along the column. The ring and the logic are simulated at transistor level
with the channel; the ring is not drawn yet, and the logic is Yosys's
netlist of the kit's standard cells.

The front end is a port of a low-power 65 nm design. Three things changed on
the way. The supply is 1.8 V. The feedback capacitor is one drawable
1 x 1 um MIM unit of about 2.65 fF. SKY130's PMOS devices have a subthreshold
slope factor of about 2.2 and high flicker noise, which lowers the input
device's gm/ID to about 15 /V and raises the noise of the compensation
source.

```
             tp  tp_en
              │   │
          ┌───┴───┴───┐
          │ inject    │ C_inj, 4 MIM units
          └─────┬─────┘      vref                          vth
                │              │                            │
 sensor    in   │  ┌───────────┴──────────────┐  out  ┌─────┴─────────┐  hit
 50 fF ─────────┴─►┤ core                     ├──────►┤ discriminator ├──────►
 ileak             │  csa      amplifier      │       └─────▲─────────┘
                   │  feedback C_F, pair, X   │             │ trimp, trimn
                   └──────────────────────────┘       ┌─────┴─────────┐  │
                                                      │ trim_dac      │  │ hit
                                                      └─────▲─────────┘  ▼
                                      trim[3:0], tp_en ┌────┴──────────────┐  en  ┌─────────┐
                              shutter, rd_clk ────────►│ pixel_logic       ├─────►│ tot_osc │
                              cfg_load, rst_n ────────►│ counter, config,  │◄─────┤ ring    │
                              chain_in ───────────────►│ chain             │ clk  └─────────┘
                                                       └────┬──────────────┘
                                                            └──► chain_out
      vdd, vss: channel and inject                 vddd, vssd: tot_osc and pixel_logic
```

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics
with the run behind each figure, the model and its agreement with the
transistors, the typical curves, the behaviour outside the specification's
rows and the layout.

## Ports

The channel subcircuit `channel` in `circuits/channel.sp` has the following
ports, in this order.

| Port | Direction | Description |
|---|---|---|
| in | analog | sensor input pad |
| out | analog | amplifier output, baseline at `vref` |
| hit | output | high while the pulse exceeds the threshold |
| vref | analog | baseline reference, 0.8 V |
| vth | analog | global threshold, `vth - vref` sets the charge threshold |
| ibias_csa | current in | 320 nA, amplifier bias |
| ibias_fb | current in | 4 nA, transconductor tail |
| ibias_disc | current in | 120 nA, discriminator bias |
| ibias_dac | current in | 12 nA, trim DAC unit |
| trim0 to trim3 | input | trim code, trim3 the most significant bit |
| vdd, vss | supply | 1.7 V to 1.9 V, ground |

The bias currents are sunk by diode-connected NMOS devices inside the
blocks. The benches source them from `vdd`, so the supply power includes
the references, and drive `vref`, `vth` and the trim bits through 10 kOhm.
The global threshold `vth - vref` is 33 mV, which puts the untrimmed
threshold near 1000 e- at typical.

The injection block `inject` in `circuits/inject.sp` sits beside the
channel with its top plates on `in`, and has the following ports.

| Port | Direction | Description |
|---|---|---|
| in | analog | top plates of C_inj, on the channel's `in` |
| tp | analog | test-pulse line, rests at 0 V; a 5 ns fall injects C_inj V_tp of electrons |
| tp_en | input | high connects C_inj to `tp`, low holds it on `vss` |
| vdd, vss | supply | supply and ground |

Every bench of the channel has `inject` on `in` with `tp_en` low. The
calibration procedure is in the datasheet, section 5.

The ring `tot_osc` in `circuits/tot_osc.sp` runs only while `en` is high and
stops after a full high phase of `clk`, so a stop never leaves a runt. Its
starving devices take a gate voltage from a diode at the column's foot,
which carries 6.5 nA and is shared by the column, so a stopped ring draws
leakage alone.

| Port | Direction | Description |
|---|---|---|
| en | input | high runs the ring |
| clk | output | ring output, rests low, about 150 MHz at tt |
| ibias_osc | analog | gate voltage of the starving devices, from the column's foot |
| vddd, vssd | supply | digital supply and ground |

The pixel logic `pixel_logic` in `rtl/pixel_logic.sv` has the following
ports. Its live configuration (trim code, `tp_en`, mask, and the mode:
time over threshold or event count) loads from a shadow register in the
chain on a rising edge of `cfg_load` while the shutter is closed. Reset
masks the pixel and clears `tp_en`.

| Port | Direction | Description |
|---|---|---|
| hit | input | from the discriminator |
| clk | input | from the ring |
| en | output | runs the ring while `hit`, the shutter and an armed, unsaturated count allow |
| shutter | input | high opens a frame and clears the counter at its first hit |
| rd_clk | input | chain clock, only while the shutter is closed; its first pulse after a frame hands the counter over and shifts nothing |
| cfg_load | input | loads the shadow configuration |
| rst_n | input | asynchronous reset |
| chain_in, chain_out | input, output | 17 bits a pixel: the shadow configuration, then the count, most significant bit out first |
| trim[3:0], tp_en, mask | output | live configuration |

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of
revision a35b342 with an empty HOME, which ran `make test`: the unit tests
and `signoff run` on each of the five configurations. The same run on
revision bebdac8, held to six of the eight cores, gave the same figures. Every block is drawn
and simulated from its extracted netlist (capacitance only): the core, the
discriminator, the trim DAC and the injection block, with estimated loads on
the wires between them. Each row gives the worst value over the five
corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and both leakage ends (0 and
10 nA) where the row applies, and the corner where it occurs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Charge gain, 200 to 2000 e- fit | 35 to 75 uV/e- | 40.0 uV/e- (50.8 at tt) | ss_hot, 0 nA | extracted blocks |
| Charge gain of the core alone | 35 to 75 uV/e- | 40.7 uV/e- (51.9 at tt) | ss_hot, 0 nA | extracted core |
| ENC, 50 fF and 10 nA | at most 150 e- rms | 138.4 e- rms | ss_hot | extracted blocks |
| ENC, stretch | at most 80 e- rms | 138.4 e- rms, missed | ss_hot | extracted blocks |
| Gain nonlinearity, 200 to 2000 e- | at most 2 % | 1.47 % | ff_cold, 0 nA | extracted blocks |
| Peaking time at 1000 e- | at most 400 ns | 66.2 ns | ss_hot, 0 nA | extracted blocks |
| Threshold dispersion after trim | at most 40 e- rms | 33.7 e- rms (30.2 at tt) | ss_hot, 30 mismatch samples | extracted blocks |
| Threshold dispersion before trim (code 8) | printed | 119.6 e- rms | tt, 30 mismatch samples | extracted blocks |
| Power, bias included, 10 nA | at most 10 uW | 8.56 uW | tt | extracted blocks |
| Wrong hit decisions, typical | 0 | 0 | tt, both leakage ends | extracted blocks |
| Wrong hit decisions, every corner | 0 | 0 | all corners | extracted blocks |
| Wrong hit decisions after trim, 800 and 1200 e- | 0 | 0 | tt and ss_hot, 30 mismatch samples | extracted blocks |
| Phase margin, amplifier loop | at least 45 deg | 70.8 deg (69.3 under mismatch) | ff_cold, 0 nA | extracted blocks |
| Phase margin, discharge loop | at least 45 deg | 50.7 deg (49.9 under mismatch) | ff_cold, 10 nA | extracted blocks |
| Phase margin, leakage loop | at least 45 deg | 90.7 deg (90.7 under mismatch) | ff_cold, 0 nA | extracted blocks |
| Baseline settling after power-up | at most 5000 us | 920 us | ss_cold, 0 nA | extracted blocks |
| Compensation source above saturation | at least 0.1 V | 0.57 V | ff_hot, 10 nA | extracted blocks |
| Pair device Ma above saturation | at least 0.1 V | 0.24 V | ss_cold, 10 nA | extracted blocks |
| Model against transistors, charge gain | at most 5 % | 0.94 % | ff_hot | model against extracted blocks |
| Model's trimmed dispersion | at most 40 e- rms | 29.9 e- rms | ff_cold | model |
| Wrong decisions on test pulses | 0 | 0 | all corners, both leakage ends | extracted blocks |
| Output per injected over per detector electron | 0.8 to 1.2 | 1.135 (1.097 at tt) | ff_cold | extracted blocks |
| Threshold dispersion, code chosen by injection | at most 40 e- rms | 34.5 e- rms | tt, 30 mismatch samples | extracted blocks |
| Discriminator delay, 10 mV overdrive from 20 mV under the trip point, ideal 135 nA sinks in place of the trim DAC | at most 80 ns | 65.2 ns (70.6 with ideal sinks at the DAC's end split) | ss_hot | extracted discriminator |
| Trim DAC differential nonlinearity | at most 0.5 LSB | 0.39 LSB (sigma 0.08) | tt, 30 mismatch samples | extracted trim DAC |
| Injection charge with `tp_en` low | at most 5 e- | 0.34 e- | ss_hot | extracted injection block |

The rows from the model's dispersion down to the injection's are the
project's own, as are the two headroom rows; the last three are the rows of
the blocks' own configurations. With the trim DAC on trimp and trimn, as in
the channel, the discriminator is slower, and the delay at 10 mV overdrive
misses 80 ns in decks outside the project's benches (design notes,
section 1.43). The sign-off's own table labels the
channel's rows "met on the schematic", and its note names the one schematic
in those runs: the kit's standard-cell inverter that loads `hit`, which has
no layout. The gain at tt (50.8 uV/e-) is that of the extracted netlists.
The crossings of the operating ranges, run outside CI, are in
`doc/crossings.rst`.

The layout of each block is drawn by its own gdstk script, and each
configuration passed DRC (KLayout and Magic) with no error and matched in
LVS in that run. The areas are the sign-off's `CELL.area_um2`.

| Block | Area | Plot |
|---|---|---|
| core | 3836.4 um2 | `doc/core_layout.png` |
| discriminator | 231.2 um2 | `doc/discriminator_layout.png` |
| trim_dac | 504.5 um2 | `doc/trim_dac_layout.png` |
| inject | 86.1 um2 | `doc/inject_layout.png` |
| sum | 4658.2 um2 | |

The core's extracted wiring lies within the budget of the architecture
(0.20 fF between `in` and `out` outside C_F and 1.84 fF on the pair's
tail, `make budget` on revision 25ccb47). The mismatch rows under
stability use 10 samples at tt, ff_cold and ss_cold.

Every configuration closes on `SIGNOFF PASS` in that run, and every
planted fault was caught: the three of the channel (two of them, in the
discriminator and the trim DAC, slips in both the schematic and the layout
script), the two of the core, and the new layout fault of the trim DAC, a
unit's drain on the wrong sum line, which fails its LVS.
`make test` took 2273 s: the unit tests 360 s (428 passed), the channel 1667 s,
the core 212 s, and the discriminator, the injection block and the trim
DAC under 10 s each. The dispersion at ss_hot was 42.9 e- before the pair
was widened and the trim unit made smaller (design notes, section 1.26).
The ENC stretch row is printed as missed and gates nothing.

### Pixel

The ring and the logic are not drawn yet, so their figures come from the
schematic of the ring and from Yosys's netlist of the logic, each row
worst over the five corners. Every figure in this section comes from the
run of `.ci/run` on a fresh clone of revision c3f5575 with an empty HOME.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Ring frequency, one dfxtp_1 clock pin as load | 100 to 400 MHz | 122.7 to 189.9 MHz (150.8 at tt) | ss_cold, ff_hot | schematic ring |
| Runt sweep, counter against full ring edges | at most 1 | 0 (step 1) | every corner | schematic ring, kit cells |
| Ring supply current while running, foot included | printed | 3.56 to 8.04 uA (5.41 at tt) | ss_cold, ff_hot | schematic ring |
| Ring supply current stopped, foot included | printed | 11.2 nA | ff_hot | schematic ring |
| Logic bench failures, RTL and mapped cells | 0 | 0 of 7224 checks | | RTL, kit's cell models |
| Wrong time-over-threshold and event codes | 0 | 1, missed (event mode reads 7 and 5 for three hits) | ss_cold, ff_hot | pixel on transistors |
| Digital power while counting | at most 40 uW at tt | 34.9 uW | tt | pixel on transistors, kit cells without their own parasitics |
| Digital power between hits | at most 0.5 uW | 0.031 uW | ff_cold | pixel on transistors |

The logic's cells are simulated from the kit's SPICE netlists, which carry
no junction areas or wiring of their own. With the cells' parasitic
capacitance the counting power is higher and misses 40 uW at tt in decks
outside the project's benches (design notes, section 1.43).

Every time-over-threshold count of the pixel bench (1500, 5000 and
20000 e- and the hit held across the shutter's fall) lies within one of
round(f_osc t_hit) at every corner, with 20 to 314 counts, and every word
of the chain arrives intact. Event mode reads 3 at tt, ss_hot and ff_cold.
The two misses come from single steps of the simulator that flip a
counter flip-flop as `hit` begins to fall (design notes, section 1.41);
the row stands in `signoff/pending` after its three attempts. The ring's
foot reference is 6.5 nA, which sets the frequency and so the counting
power (design notes, section 1.42).

That run's `make test` took 4789 s on 8 cores and passed: the channel's
configuration 4765 s (SIGNOFF OPEN, every failing row on the pending
list), the core's 1135 s beside it on two cores, the discriminator's,
the injection block's and the trim DAC's about 33 s each (SIGNOFF PASS),
and the unit tests 802 s (500 passed). The sign-off starts the pixel bench
about 30 minutes in, after the channel's earlier rows, and its five runs
took the last 49 minutes, so the target of 45 minutes for the whole of CI
is missed.

The logic maps onto 83 cells with 26 flip-flops and 962.2 um2 of cell
area, one of them the buffer that squares `hit`. The planted logic fault,
a live configuration that loads on a strobe while the shutter is open,
fails 144 checks of the logic bench on a patched copy, and the sign-off
counts it caught. The logic's OpenROAD flow
and its setup, hold and DRC rows come with the drawn ring and stand in the
pending list.

## Running it

Two commands set up and run everything on a fresh machine, from the
repository root. Each creates the Python environment, draws the four
blocks and maps the pixel logic onto the kit's cells when they are missing.

    make channel          # main job: the whole channel at typical, hit decisions and pulse figures
    make test             # unit tests beside signoff run on each configuration in signoff/

CI runs `bash .ci/run`, which installs the Debian packages that the flow
uses (make, patch, git, python3-venv and klayout), checks that ngspice,
magic, netgen, Icarus (iverilog, vvp), Yosys, signoff and the kit under
`$PDK_ROOT` are present, and then runs `make test` and prints its time.

Further targets serve design work and are not part of CI.

| Target | Result |
|---|---|
| `make layout` | `build/gds/BLOCK.gds` of the core, the discriminator, the trim DAC and the injection block, each drawn by `layout/BLOCK.py` |
| `make logic-netlist` | `build/pixel_logic/pixel_logic.sp`, the pixel logic mapped by Yosys onto sky130_fd_sc_hd cells with the typical Liberty, written as SPICE by `catchpulse/logic_netlist.py` (part of `make build`) |
| `make layout-plot` | `doc/BLOCK_layout.png` from each GDS |
| `make budget` | extraction of the drawn core against its capacitance budget |
| `make crossings` | the shortest benches at the crossings of the operating ranges, written to `doc/crossings.rst` |
| `make plots` | datasheet curves from transistor runs (pulse shapes, peak, time over threshold, trim), written to `doc/` with `doc/curves.rst` |
| `make model-records` | the model's long records (efficiency 0 to 3000 e-, ENC against leakage and detector capacitance, time over threshold) as CSV files in `build/model-records/` |
| `make datasheet` | the datasheet's tables of characteristics and model figures from the last `make test`, in `doc/` |
| `make behaviour` | supply and leakage steps, double-pulse resolution, the undershoot after 20000 e- and charge thresholds of the whole channel, written to `doc/behaviour.rst` |
| `make stability-compare` | phase margins of the stability bench against double injection, on the schematic |
| `make gmid` | the gm/ID tables in `gmid/`, from ngspice sweeps |
| `make schedule` | the detector pulse trains and the pixel bench's sequence in `benches/` |

The project needs ngspice (45 or later), Magic, Netgen, KLayout, Icarus
Verilog (13), Yosys with `read_slang`, the
SKY130 kit under `$PDK_ROOT` (there is no default path) and `signoff`, the
sign-off command installed on the machine. The last line of `signoff run`
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is on the pending list, `signoff/pending`, which
`make test` prints.

## Layout of the repository

The table below lists where each part lives.

| Path | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: csa, feedback, core, discriminator, trim_dac, inject, channel, tot_osc |
| `rtl/` | the pixel logic in SystemVerilog |
| `layout/` | one gdstk script a drawn block, the layers, rules and drawing primitives they share (`sky130.py`), and the plot script |
| `benches/` | ngspice decks of the benches, their shared fixture and periphery, and the pixel logic's SystemVerilog testbench |
| `catchpulse/` | gm/ID extraction, pulse trains, measurements, bench post-processing, threshold search, the model and its bench, extraction budget, crossings, curves, behaviour and datasheet reports, the logic bench and netlist generator, the pixel bench's sequence and figures |
| `gmid/` | generated gm/ID tables |
| `signoff/` | sign-off configurations of the channel and of each drawn block, locked limits and the pending list |
| `crossings/` | configuration of the crossings run, kept out of `signoff/` so that CI does not run it |
| `tests/` | unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet, its curves and tables, design review findings, design notes, crossings and behaviour reports |
