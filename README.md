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
                   └──────────────────────────┘       ┌─────┴─────────┐
                                                      │ trim_dac      ├◄── trim[3:0]
                                                      └───────────────┘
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

## Results

Every figure below comes from one run of `signoff run signoff/catchpulse.toml`
and one of `signoff run signoff/core.toml` on revision ad0c4f1, in `.ci/run`
on a fresh clone, and the same run on revision a1ede11 gave the same figures.
The rows other than the model's gave the same figures on revision 0269f9d. The core
(amplifier and transconductor feedback) is drawn by `layout/core.py` and
simulated from its extracted netlist (capacitance only). The discriminator
and the trim DAC are not drawn yet and are simulated as schematics with
estimated wire loads. Each row gives the worst value over the five corners
(tt, ss_hot, ss_cold, ff_cold, ff_hot) and both leakage ends (0 and 10 nA)
where the row applies, and the corner where it occurs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Charge gain, 200 to 2000 e- fit | 35 to 75 uV/e- | 41.2 uV/e- (52.1 at tt) | ss_hot, 0 nA | extracted core |
| Charge gain of the core alone | 35 to 75 uV/e- | 41.2 uV/e- | ss_hot, 0 nA | extracted core |
| ENC, 50 fF and 10 nA | at most 150 e- rms | 134.3 e- rms | ss_hot | extracted core |
| ENC, stretch | at most 80 e- rms | 134.3 e- rms, missed | ss_hot | extracted core |
| Gain nonlinearity, 200 to 2000 e- | at most 2 % | 1.21 % | ff_cold, 0 nA | extracted core |
| Peaking time at 1000 e- | at most 400 ns | 56.2 ns | ss_hot, 0 nA | extracted core |
| Threshold dispersion after trim | at most 40 e- rms | 31.7 e- rms | tt, 30 mismatch samples | extracted core |
| Threshold dispersion before trim (code 8) | printed | 229.9 e- rms | tt, 30 mismatch samples | extracted core |
| Power, bias included, 10 nA | at most 10 uW | 8.73 uW | tt | extracted core |
| Wrong hit decisions, typical | 0 | 0 | tt, both leakage ends | extracted core |
| Wrong hit decisions, every corner | 0 | 0 | all corners | extracted core |
| Wrong hit decisions after trim, 800 and 1200 e- | 0 | 0 | tt, 30 mismatch samples | extracted core |
| Phase margin, amplifier loop | at least 45 deg | 79.4 deg (78.5 under mismatch) | ff_cold, 0 nA | extracted core |
| Phase margin, discharge loop | at least 45 deg | 56.7 deg (55.9 under mismatch) | ff_cold, 10 nA | extracted core |
| Phase margin, leakage loop | at least 45 deg | 90.6 deg (90.6 under mismatch) | ff_cold, 0 nA | extracted core |
| Baseline settling after power-up | at most 5000 us | 904 us | ss_cold, 0 nA | extracted core |
| Compensation source above saturation | at least 0.1 V | 0.57 V | ff_hot, 10 nA | extracted core |
| Pair device Ma above saturation | at least 0.1 V | 0.24 V | ss_cold, 10 nA | extracted core |
| Model against transistors, charge gain | at most 5 % | 0.98 % | tt | model against extracted core |

The sign-off's own table labels the channel's rows "met on the schematic".
They were simulated with the extracted core: the gain at tt (52.1 uV/e-)
equals the core's own configuration, which simulates the extracted
netlist, and not the 49.7 uV/e- of the schematic (pulse bench, `signoff sim`
on revision 5b57f37). The crossings of the
operating ranges, run outside CI, are in `doc/crossings.rst`.

The core's configuration passed DRC (KLayout and Magic) with no error and
matched in LVS. The core measures 66.2 x 58.0 um (`doc/core_layout.png`),
and its extracted wiring lies within the budget of the architecture (0.19 fF
between `in` and `out` outside C_F, `make budget` on revision 7aa672b). The
mismatch rows under stability use 10 samples at tt, ff_cold and ss_cold.

Both configurations close on `SIGNOFF PASS` in that run. The model row was
missed at ff_cold (5.16 %) until the pair's tail and its coupling into `in`
were modelled (design notes, section 1.23). The ENC stretch row is printed
as missed and gates nothing; it is the only entry of the pending list,
`signoff/pending`. The model's other figures, its planted fault and the
channel's behaviour outside the rows are in the datasheet.

## Running it

Two commands set up and run everything on a fresh machine, from the
repository root. Each creates the Python environment and draws the four
blocks when they are missing.

    make channel          # main job: the whole channel at typical, hit decisions and pulse figures
    make test             # unit tests, then signoff run on each configuration in signoff/

CI runs `bash .ci/run`, which installs the Debian packages that the flow
uses (make, patch, git, python3-venv and klayout), checks that ngspice,
magic, netgen, signoff and the kit under `$PDK_ROOT` are present, and then
runs `make test` and prints its time.

Further targets serve design work and are not part of CI.

| Target | Result |
|---|---|
| `make layout` | `build/gds/BLOCK.gds` of the core, the discriminator, the trim DAC and the injection block, each drawn by `layout/BLOCK.py` |
| `make layout-plot` | `doc/BLOCK_layout.png` from each GDS |
| `make budget` | extraction of the drawn core against its capacitance budget |
| `make crossings` | the shortest benches at the crossings of the operating ranges, written to `doc/crossings.rst` |
| `make plots` | datasheet curves from transistor runs (pulse shapes, peak, time over threshold, trim), written to `doc/` with `doc/curves.rst` |
| `make model-records` | the model's long records (efficiency 0 to 3000 e-, ENC against leakage and detector capacitance, time over threshold) as CSV files in `build/model-records/` |
| `make datasheet` | the datasheet's tables of characteristics and model figures from the last `make test`, in `doc/` |
| `make behaviour` | supply and leakage steps, double-pulse resolution and charge thresholds of the whole channel, written to `doc/behaviour.rst` |
| `make stability-compare` | phase margins of the stability bench against double injection, on the schematic |
| `make gmid` | the gm/ID tables in `gmid/`, from ngspice sweeps |
| `make schedule` | the detector pulse trains in `benches/` |

The project needs ngspice (45 or later), Magic, Netgen and KLayout, the
SKY130 kit under `$PDK_ROOT` (there is no default path) and `signoff`, the
sign-off command installed on the machine. The last line of `signoff run`
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is on the pending list, `signoff/pending`, which
`make test` prints.

## Layout of the repository

The table below lists where each part lives.

| Path | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: csa, feedback, core, discriminator, trim_dac, inject, channel |
| `layout/` | one gdstk script a drawn block, the layers, rules and drawing primitives they share (`sky130.py`), and the plot script |
| `benches/` | ngspice decks of the benches and their shared fixture |
| `catchpulse/` | gm/ID extraction, pulse trains, measurements, bench post-processing, threshold search, the model and its bench, extraction budget, crossings, curves, behaviour and datasheet reports |
| `gmid/` | generated gm/ID tables |
| `signoff/` | sign-off configurations of the channel and of each drawn block, locked limits and the pending list |
| `crossings/` | configuration of the crossings run, kept out of `signoff/` so that CI does not run it |
| `tests/` | unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet, its curves and tables, design review findings, design notes, crossings and behaviour reports |
