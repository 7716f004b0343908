# Behavioural model

The model describes the channel as a few equations whose parameters come from block benches at each corner. The preamp is a capacitive-feedback stage whose closed-loop gain is

gain = (C1/C2) / (1 + 1/(A_ol x beta)), with beta = C2 / (C1 + C2 + Cin),

where A_ol is a single-pole OTA (DC gain and GBW) and Cin is the OTA's input capacitance as the loop sees it. The gain stage is a single pole behind a fixed gain, and the source resistors with the input pads add a pole near 1 MHz. The low corner comes from the conductance G that each island sees to its reference (pseudo-resistors, switch halves and junctions) against C2, so f_low = G / (2 pi C2). The high corner follows from beta x GBW and the gain stage's pole. `model/channel.py` holds these equations, and `model/calibration.py` holds the trim search that cal_sar makes.

## Parameters

`python3 -m model.bench` fits every parameter at one corner, and `python3 -m model.params` writes them to `model/params/CORNER.json`. The cocotb bench of the logic reads the trim keys through `load_corner(corner)`.

| Key | Meaning | Source |
| --- | --- | --- |
| `c1_f`, `c2_f` | input and feedback capacitance of the feedback island, coupling included | side bench |
| `island_common_f`, `electrode_common_f` | whole island capacitance, both islands moving together | side bench |
| `island_loop_f` | C2 / beta, the island as the loop sees it | preamp loop gain over A_ol at 1 kHz |
| `g_feedback_s`, `g_electrode_s` | island conductance at the lowest gmin | side bench |
| `ota_dc_gain`, `ota_gbw_hz` | single-pole fit of A_ol up to 100 kHz | preamp bench, loop opened |
| `ota_white_v2_hz`, `ota_flicker_v2` | OTA input noise, S = a + b/f, 10 Hz to 10 kHz | preamp `.noise` |
| `gain_stage_gain`, `gain_stage_corner_hz` | closed-loop gain at 10 Hz and -3 dB corner | gain stage bench |
| `gain_stage_white_v2_hz`, `gain_stage_flicker_v2` | gain stage input noise | gain stage `.noise` |
| `ilsb_a`, `transresistance_ohm` | DAC LSB into `fb` at `vmid`, and out per current into `fb` | DAC and gain stage benches |
| `trim_step_v` | ILSB x transresistance | DAC and gain stage benches |
| `dac_center_code` | code of zero DAC current, from a line through seven codes | DAC bench |
| `comparator_offset_v` | mean of the up and down trip points of a 0.2 mV stair | comparator bench |
| `cmp_clear_ns` | `cmp_en` falling to `cmp` clearing, after a decision of 1 | comparator bench |
| `offset_before_trim_v` | `out - vmid` of the nominal channel in reset at code 32, with the DAC's half-step sink on | channel deck |
| `cmrr_50_db` | differential over common-mode gain at 50 Hz, nominal channel | channel deck |
| `release_residue_v` | move of `out` from just before `rstb` to its mean over the calibrate deck's window (10 us from 80 us after `done`), the DAC's half step added back | release deck |
| `release_switch_ohm` | feedback switch resistance just before `done` | release deck |
| `leakage_drift_v` | settled recording `out` less reset `out` at code 32, the DAC's half step added back, nominal channel | leakage deck |
| `trimmed_transient_mean_v`, `trimmed_transient_sigma_v` | predicted trimmed error, terms that a calibrate transient carries | all of the above |
| `trimmed_mean_v`, `trimmed_sigma_v` | the same with the device noise added | all of the above |
| `trimmed_settled_mean_v`, `trimmed_settled_sigma_v` | the same once the islands have settled, the drift added to the mean | all of the above |

## Bench

Every deck includes the corner's header and netlist, so the preamp is the extracted core with its coupling capacitances and the other blocks are schematics. Each block is loaded by its next stage and fed through its real source. The bench runs two ngspice processes at a time, each with one thread, and one corner takes about 1.5 minutes.

| Deck | What it gives |
| --- | --- |
| `preamp` | closed-loop gain and corner, A_ol from the loop opened between `pre` and `prefb`, Middlebrook's loop gain, output impedance, `.noise` at `pre` |
| `gain_stage` | gain and corner from a source of the preamp's output impedance, transresistance from `fb`, `.noise` |
| `trim_dac` | current into `fb` held at `vmid` at codes 0, 16, 31, 32, 33, 47 and 63 |
| `comparator_stair`, `comparator_toggle` | trip point, decision delay at 1 mV overdrive, `cmp_clear_ns` |
| `comparator_noise` | `.noise` at the input pair's gates while the comparator evaluates |
| `side_GMIN` | island conductance and capacitances at gmin 1e-12 down to 1e-20 |
| `channel` | reset offsets at codes 32 and 33, then `.ac` and `.noise` of the whole channel in recording, and both inputs together at 50 Hz |
| `release` | the whole channel at code 32, `rstb` and `done` from sources 50 us apart as cal_sar times them, no noise; then an operating point of a replica of the feedback switch at the gate and `pre` voltages of `done` |
| `leakage` | `benches/leakage.sp` with the corner's header and netlist |

The replica's instance lines are copied from the feedback switch in `spice/preamp.spice` (`XSWN...`), so it follows the switch's size. It is solved alone in an operating point because a replica inside the transient reads a few hundred picoamperes of solver residue, more than the switch conducts near `done`.

The side bench drives both islands, `pre`, `vmid`, `vpr` and the inputs, so gmin acts only across the devices themselves. The pseudo-resistors' wells sit on their side's reference, as in the circuit. The bench steps gmin down by two decades at a time and takes the figure at 1e-20 once the last step has moved it by less than 2 %. At gmin 1e-12 the side bench's conductance gives the same low corner as the channel's `.ac` row at that gmin (1.80 against 1.79 Hz at tt), which checks the two against each other. At slow_cold a slow path through the OTA makes the island admittance move above about 10 mHz, so we read G and C at 10 uHz and require the reading at 100 uHz to agree within 1 %.

The bench writes `params.json`, `channel_ac.csv` (0.1 Hz to 1 MHz) and `noise_density.csv` (1 Hz to 100 kHz) into its run folder.

## Trimmed error

The bench predicts the trimmed error's mean and sigma at its corner from these terms, each at `out`, and `model/trimmed.py` combines them (means add, sigmas add in squares). `python3 -m model.trimmed --corner fast_hot` prints the terms, the totals and the parameters behind them from `model/params/fast_hot.json`, to be set beside a mismatch run at the same corner.

| Term | Mean | Sigma | In a calibrate transient | Source |
| --- | --- | --- | --- | --- |
| Search residue | 0 | step / sqrt(12) | yes | the half-LSB sink during the search leaves `out` uniform within half a step of the threshold |
| Release residue | `release_residue_v` | not modelled | yes | release deck, nominal |
| Sources' noise, frozen | 0 | see below, with the sources' 4kT x 2 rsrc | yes | calculated |
| Comparator offset | `comparator_offset_v` | not modelled | yes | comparator stair deck, nominal |
| Switch kT/C2 | 0 | sqrt(kT / C2) x gain stage gain | no | calculated |
| OTA noise, frozen and in a 190 us mean | 0 | see below, with the OTA's input noise | no | calculated |
| Settled drift from the trimmed point | `leakage_drift_v` | not modelled | no, only once settled | leakage deck, nominal; its spread over mismatch comes from the `leakage` row's samples |

While the switch fades, the loop makes the feedback island follow the input-referred noise up to f_c = sqrt(GBW / (2 pi R C)), with GBW the fitted `ota_gbw_hz`, R the switch resistance at `done` and C the island as the loop sees it (`island_loop_f`). At `done` the island keeps that noise. The calibrate deck stops the sources' noise 3 us after `done` and takes the mean of `out` once it has settled, so the sources' term is the sample alone: the input-referred density S(f) integrated times |F(f)|^2, with F = 1 / (1 + j f / f_c), and multiplied by the channel's gain at 1 kHz. For white noise that is S (pi/2) f_c.

The OTA's noise runs on after `done` in silicon, and its 1/f would make a sample alone grow without bound toward low frequency. Its term is therefore the difference between the sample and the mean of the noise over the 190 us after `done`, |W(f) - F(f)|^2 with W that mean. The sample holds only noise from before `done` and the mean only noise from after it, so for white noise the two add: S ((pi/2) f_c + 1/(2 x 190 us)). Noise much slower than the mean is common to both and cancels, which keeps the 1/f finite.

The device noise (switch kT/C2 and the OTA) is left out of `trimmed_transient_*`, because the kit's devices are silent in transient, so those figures compare directly with a calibrate run's spread. Every deck is nominal, so the mismatch of the switches' charge and of the comparator's pair is in no term. The prediction is therefore a lower bound on the spread of a mismatch run, and the difference between the two is that mismatch.

## Results

The datasheet's results table carries the model's figures of the sign-off run (gain, band, noise, trim step, low corner, release decay, trimmed error). Figures that only this bench prints are in each run's log (`build/signoff/mekspikefront/spec/model/CORNER/command.log`). Where the `.ac` row's low corner is limited by gmin 1e-12, the model's corner from the islands' own conductance lies far below it. Where the junction leakage sets G well above gmin (fast_hot), the two agree.

A release error decays through the same conductance, with a time constant of C2 / G. At tt and slow_cold that takes tens of seconds to minutes, so an error left on the islands at `done` stays at `out` for the whole of a typical record.

The comparator noise is an estimate, because the comparator is clocked and its latch has no meaningful small-signal operating point. It integrates the `.noise` at the gates of the input pair, which holds the 50 kOhm drive and the two 500 kOhm and 1 pF input filters (close to the kT/C of the two 1 pF capacitors), and it leaves out the latch devices.

### Island noise

The transistors' `.noise` gives the island conductances no noise of their own. Their 1/f^2 rise at the input would reach 300 nV/rtHz at 10 Hz at fast_hot, and no corner shows it. A conductance in equilibrium carries a current noise of 4kTG, so the model adds that term at both islands and fits the OTA's noise to what remains after the sources. At fast_hot this raises the band noise from 3.61 to 3.73 uVrms. At tt and slow_cold the term is negligible.

## Spike record

`python3 -m model.record` runs the tt model on 60 s sampled at 40 kHz (seed 1) and writes `doc/plots/spike_record.png`. The record holds 240 biphasic spikes of 50 to 500 uV trough depth at random times at least 5 ms apart, a 1 mV peak-to-peak field potential made of five tones from 1.3 to 8.3 Hz, and 10 mV of 50 Hz in common mode. The common mode enters through `cmrr_50_db` of the tt parameters, the nominal channel's CMRR at 50 Hz. A 50 mV electrode offset, the model's noise density and the nominal channel's offset after trim (the search's residue, the comparator's offset and `release_residue_v`) are added, and `out` is limited to 0.1 V from either rail, the gain stage's linear range. Spikes are detected in 300 Hz to 5 kHz at five times the median-estimated sigma and matched to the planted ones within 0.4 ms.

| Figure | Result |
| --- | --- |
| Planted, detected, false | 240, 239, 0 |
| Threshold, input-referred | 11.6 uV |
| Spikes that reached a rail | 67 |
| Amplitude error over the other 172, mean and worst | -1.8 uV, -15.8 uV |
| Time with `out` at a rail | 2.6 % |
| Noise in 300 Hz to 5 kHz | 2.44 uVrms |

At 66 dB the 1 mV field potential alone swings `out` by about 1.9 V peak to peak, which passes the band because the true low corner is far below 10 Hz. Spikes that ride on its troughs reach the lower rail, and those are counted apart because their trough is lost.
