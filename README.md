# mekspikefront

mekspikefront is a low-noise neural recording channel for an implantable nerve-bridging
chip, built in SKY130 on 1.8 V devices. It takes the differential signal of an electrode
and its reference through input capacitors, amplifies it by 66 dB over 10 Hz to 10 kHz,
and hands the chip's ADC an output centred on the ADC's mid-supply reference. At every
enable it trims its own output offset with a 6-bit successive-approximation search.

```
            rsrc                 pre                              out
 inp  ----/\/\---+--C1--+-----------+   +------------+          +----> ADC, 2 pF
                        | preamp    +---+ gain_stage +----+-----+
 inn  ----/\/\---+--C1--+ x100      |   | x19        |    |     |
                        | OTA, C2,  |   +-----+------+    |  +--+---------+
 vpr  ------------------+ pseudo-R, |         | fb        |  | comparator +--> cmp
                        | reset     |      trim_dac       |  +--+---------+
                        +-----+-----+         ^ trim[5:0] |     | vmid, clk
                              | rstb, done    |           |     |
                              +-------+-------+-----------+-----+
                                      |
                                  cal_sar  <-- clk, en       bias --> vbn, vbp
```

At power-up the search sets the trim code with the preamp in reset. The preamp's reset
switches then fade out under a gate ramp for 25 us, and `done` snaps them off and marks
the output valid.

## Results

The preamp core is drawn (`layout/preamp.py`) and simulated as extracted, with its
coupling capacitances, and the other blocks are schematics with junction areas and
estimated wire loads. The extracted figures come from one `signoff run
signoff/mekspikefront.toml`, the run that `make test` makes. The schematic figures come
from `signoff sim signoff/mekspikefront.toml ac noise calibrate --schematic` on the same
commit. The calibration rows are the worst of eight fixed-seed mismatch samples, each
with the sources' thermal noise. The model rows come from the `model` bench of the same
run, and the logic rows from its `logic` and `flow` benches. The datasheet
(`doc/datasheet.rst`) carries the rest: noise density, NEF, CMRR and PSRR, the low
corner from the islands' own conductance, the spike record and the plots.

| Figure | Limit | View | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- | --- |
| Gain at 1 kHz, `.ac` | 64.5 to 67.5 dB | extracted | 65.71 dB | 65.71 dB | 65.69 dB |
| | | schematic | 65.76 dB | 65.76 dB | 65.75 dB |
| Low -3 dB corner, vpr = 0.85 V | at most 10 Hz | extracted | 1.81 Hz (bound) | 1.58 Hz (bound) | 2.75 Hz |
| | | schematic | 1.91 Hz (bound) | 1.67 Hz (bound) | 2.85 Hz |
| High -3 dB corner | at least 10 kHz | extracted | 14.0 kHz | 11.6 kHz | 17.1 kHz |
| | | schematic | 15.1 kHz | 12.4 kHz | 18.6 kHz |
| Input noise, 10 Hz to 10 kHz, sources included | at most 4 uVrms | extracted | 3.40 uVrms | 3.29 uVrms | 3.57 uVrms |
| | | schematic | 3.38 uVrms | 3.27 uVrms | 3.55 uVrms |
| Output error after trim, worst of 8 | at most 50 mV | extracted | 12.9 mV | 19.0 mV | 27.5 mV |
| | | schematic | 35.9 mV | 27.9 mV | 34.2 mV |
| Enable to done, 100 kHz clock | at most 100 us | both | 89.0 us | 89.0 us | 89.0 us |
| Output error before trim, code 32, worst of 8 | reported | extracted | 36.4 mV | 32.8 mV | 42.3 mV |
| Supply power while recording | at most 90 uW | extracted | 58.3 uW | | |
| Gain at 1 kHz, calibrated transient | 64.5 to 67.5 dB | extracted | 65.71 dB | | |
| Preamp phase margin, worst of recording and reset | at least 45 deg | extracted | 79.2 deg | 76.5 deg | 75.2 deg |
| Gain stage phase margin, 2 pF | at least 45 deg | schematic | 75.7 deg | 79.0 deg | 71.1 deg |
| Bias start-up after the supply ramp | at most 50 us | extracted | 0 us | 0.06 us | 0 us |
| CMRR at 50 Hz, worst of 8 (stretch) | at least 60 dB | extracted | 58.1 dB | | |
| | | schematic | 60.7 dB | | |
| Model's 1 kHz gain against the transistors' | at most 0.5 dB | model | 0.033 dB | 0.089 dB | 0.025 dB |
| Low corner from the islands' own conductance | reported | model | 0.016 Hz | 0.0020 Hz | 2.75 Hz |
| Failed checks of the cocotb bench of cal_sar (939 checks) | 0 | RTL | 0 | | |
| Unknown outputs after reset, Icarus | 0 | RTL | 0 | | |
| Worst setup and hold slack, slow and fast cells, 5 % derate | at least 0 ns | routed cal_sar | 9.18 ns, 0.155 ns | | |
| Routing and antenna violations, and DRC boxes of its GDS (KLayout, Magic) | 0 | routed cal_sar | 0 | | |

The preamp core alone (`signoff run signoff/preamp.toml`) passes DRC and LVS, covers
114,570 um2, and its `preamp_noise` bench gives 3.39, 3.28 and 3.57 uVrms at tt,
slow_cold and fast_hot. The stretch rows for noise (3.2 uVrms) and for CMRR (60 dB) are
missed, and `signoff/pending` lists them. The `.ac` low corner at tt and slow_cold is
the bound at gmin 1e-12 (marked "bound"), because the operating point does not converge
at a lower gmin there. gmin only adds conductance, so the true corner is lower, and the
`ac` run says which gmin it used in its `note:` lines. The `model` bench finds the true
one from the islands' own conductance (0.016 and 0.0020 Hz). A slow input therefore
passes at the full gain, and a 1 mV local field potential below 10 Hz drives `out` into
a rail (design review case M1). signoff notes that an operating point
of the `ac` bench converged only by ngspice's transient fallback. That is the attempt at
gmin 1e-15, whose result the bench discards because it disagrees with the operating
point at gmin 1e-12.

## Commands

On a fresh machine of the project's kind, from the repository root:

```
make main     # calibrate, then record a 1 kHz sine, at the typical corner
make test     # everything that CI runs: build, unit tests, sign-off, open items
```

`make main` prints the calibration figures (error before and after trim, calibration
time) and the recording figures (gain from the transient, supply power). `make test` is
the command that `.ci/run` calls.

## Recorded runs

Longer runs are make targets outside CI. Their figures below are on the extracted core,
from runs on this branch's last layout (`VIEW=--schematic` runs them on the schematic).

| Target | What it runs | Result |
| --- | --- | --- |
| `make crossings` | each block's shortest bench at five crossings | every row met, trimmed error 2.9 to 16.8 mV (`doc/crossings.rst`) |
| `make release-seeds` | calibrate at tt over 16 seeds of the sources' noise, slow against abrupt release | slow: mean -1.2 mV, sigma 8.9 mV, worst 16.0 mV, none over 50 mV; abrupt: -135.5 mV, 33.5 mV, 195.8 mV, 16 over 50 mV |
| `make mismatch` | calibrate, 32 samples at fast_hot, and cmrr, 32 samples at tt | error after trim: mean +15.3 mV, sigma 15.6 mV, worst 42.3 mV, none over 50 mV; CMRR: mean 59.7 dB, sigma 0.8 dB, worst 58.1 dB, 23 under 60 dB |
| `make noise-convergence` | calibrate with the noise step halved, and with tight tolerances | the mean moves by at most 0.12 mV, and by 0.01 mV (schematic) |
| `make early-enable` | calibrate at slow_cold with en 1 us into the supply ramp | code 30, as with the normal enable, output 6.3 mV above vmid |
| `make model-params` | the `model` bench at the three corners, writing `model/params/*.json` for the logic bench | the model figures of the datasheet |
| `make spike-record` | 60 s seeded spike record through the model at tt | 239 of 240 spikes detected, none false, 67 clipped by the field potential |
| `make plots` | the datasheet plots, from the `model-params` runs and one calibrate run with waveforms | `doc/plots/*.png` |
| `make en-toggle` | calibrate at tt with en low 11 us into the release and high 10 us later | gate closed 10.5 ns after rstb fell; the second search ends on code 30, 3.3 mV below vmid |

## Required tools

The sign-off command `signoff` is required. It judges every bench of the project against
the limits of the specification, at every corner and over the mismatch samples. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`, which
`make test` prints.

The project also uses ngspice 45 with XSPICE and its `vlnggen` script, Verilator,
Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` with the
sky130hd platform, the sky130A kit under `$PDK_ROOT`, GNU make, and Python 3 with NumPy,
pytest, gdstk, matplotlib and cocotb (`requirements.txt`). `make layout` runs the layout script under `$PYTHON_EXE` where it
is set, and installs gdstk there if it is missing. signoff runs Magic, netgen and
KLayout, which the machine image carries, for DRC, LVS and extraction, the flow script
runs KLayout's and Magic's DRC of the routed cal_sar, and
`klayout -zz -r layout/plot_layout.py` draws the layout plot.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `spice` | one subcircuit a block, and `channel.spice`, which joins them |
| `rtl` | the calibration logic and its d_cosim wrapper |
| `benches` | ngspice decks and the Python measurement of the record bench |
| `sizing` | gm/ID tables from ngspice sweeps, with their generator and the OTA noise script |
| `layout` | the gdstk script of the preamp core and its plot script |
| `model` | the behavioural model, its `model` bench, its fitted parameters and the spike record |
| `tb` | the cocotb bench and the Icarus reset test of cal_sar |
| `flow` | the stock OpenROAD flow script of cal_sar, with its configuration and constraints |
| `sweeps` | recorded runs outside CI: crossings, seeded calibrate runs, switch resistance, datasheet plots |
| `signoff` | the sign-off configuration, the locked limits and the open items |
| `tests` | unit tests, own test inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc` | datasheet, design review, design failures, crossings, block notes and plots |
