# preamp: capacitive-feedback stage

The preamp takes the electrode (`inp`) and the reference electrode (`inn`) each through
C1, 100 units of cap_mim_m3_1 (20.6 pF), and sets a gain of C1/C2 = 100 with one unit
(206 fF) of feedback on each side. The electrode side's C2 and pseudo-resistor go to
`vmid`, the reference side's to the output, so `pre` = `vmid` + 100 x (`inp` - `inn`).
Both sides are the same sub-cell (`preamp_side`), so their capacitors and leakage match.
In reset a switch joins each input island to its reference, and at the end of the
calibration the switches fade out under a gate ramp and are snapped off by `done`.

## Ports

| Port | Use |
| --- | --- |
| vdd, vss | supply |
| inp, inn | electrode and reference, each into its C1 |
| vmid | mid-supply reference, the electrode side's return |
| vpr | pseudo-resistor gate bias, 0.85 V |
| rstb | reset release from the logic, low in idle and calibration |
| done | release complete, from the logic; snaps the switch gates off |
| vbn, vbp | bias; only vbn is used, vbp keeps the common interface |
| pre | OTA output, to the gain stage |
| prefb | far end of the reference side's C2, pseudo-resistor and switch |

The channel joins `pre` and `prefb`. The stability bench opens the loop between them.

## OTA

The OTA is a two-stage Miller amplifier. Its first stage is a pfet_01v8_lvt pair of
W = 2000, L = 1 on each side at 8 uA, in weak inversion with the bodies on the common
source, over an NMOS mirror of three W = 60, L = 20 devices in series. The pair's area
and the ratio of its length to the load's follow from the 1/f and thermal input-noise
expressions of the four-channel regeneration paper (section 3.2, equations 7 to 11),
evaluated on the gm/ID tables by `sizing/preamp_noise.py`. Its second stage is an nfet
of the load's W/L at 8 uA with an lvt current source. Cc is 12.4 pF with a 51 kOhm
nulling resistor. The tail node `cs` is a port of the OTA, so that the `ac` bench reads
the tail's source-drain voltage by one name on the schematic and on the extraction.

In reset the loop closes through the feedback switch onto `xn`, which sees the source
and its 5 pF pad through C1. Their pole, near 1.6 MHz for 20 kOhm, lies beside the reset
loop's crossover of 0.5 to 1.3 MHz and takes up to 21 degrees of its margin. Above the
Miller zero the OTA's gain is flat at about gm1 times Rz, so a larger Cc lowers the zero
without moving the crossover and gives the loop that phase back. A second Miller
capacitor of 84 units (17.3 pF, node `ccr`) therefore joins Cc while `rst` is high,
through two W = 4, L = 0.15 nfets on the `nz` side. In recording the switch is off and
the capacitor floats on `d2`, so the recording loop and the release keep their margins.
A larger Cc in every mode would have lowered the recording loop's crossover, and with it
the high corner, by the same factor of 2.4.

The switch opens as the release starts, and its channel charge and gate edge reach `pre`
just as the feedback switch begins to fade, where part of any step on `pre` freezes onto
the island. A dummy of half the switch's width on each side, gated by `run`, takes that
charge back.

The tail and the second-stage source are each fed from a local diode through a filter
of an off pfet and 5 pF. The mirror-loaded first stage turns a few percent of tail
current noise into a differential signal, and without the filters the bias reference's
1/f added about 2 uVrms at the input. A switch bypasses each filter in reset, so the
bias settles at power-up and the currents are the same in both modes.

The filter nodes (`vtf`, `vbpf`) hold any charge for seconds, and a millivolt on either
moves the trimmed output by tens of millivolts, because it shifts the OTA's currents
and so its offset after the islands have frozen. Nothing that switches after the
release may couple to them. In the drawn core the ramp line `swg` keeps 0.28 fF to
`vtf` and 0.23 fF to `vbpf`, which pull the output in opposite directions.

## Reset switches and the release

Each switch is a short pfet_01v8 (L = 0.15) with its n-well on the low-impedance side,
two fingers around one shared island diffusion, so that the island's sidewall leakage
stays small at fast_hot. The feedback switch (`xn` to `prefb`) is W = 5 in all, about
5.4 kOhm at tt. The electrode switch (`xp` to `vmid`) is narrower than the feedback
switch. While the gate ramps, each switch couples charge into its island. The feedback
island sheds part of it through its switch into `pre`, while the electrode island keeps
all of it, so equal widths left about +72 mV at out at fast_hot on the schematic.

When `rstb` rises, `run` and `runb` follow through two inverters. `run` opens both
bias-filter bypasses and turns on the replica, and one inverter later `runb` turns on
the charge path, so the filters are open before the switches begin to fade. A replica
of the switch, a stack of two W = 4.5, L = 0.15 pfets from `vmid` with its gate on
`swg`, draws a current proportional to the switch's conductance. Two mirrors (W = 2,
L = 2) return three times that current into the 1.65 pF timing capacitor on `swg`. The
switch's resistance therefore rises by a nearly fixed share of one e-fold per R times
C2, so the ramp is fast while R is small and slows down as R grows. In a noiseless
calibrate run at tt with the earlier 25 us release (extracted core, the `swg` waveform
written out and mapped through `sweeps/switch_resistance.py --table`) the share was 0.21
to 0.29 over the whole release. The switch passed 0.5 to 10 MOhm, where the release
sweep of `stab_preamp` finds its worst margins, between 0.5 and 8.7 us after `rstb`, and
reached 30 MOhm at 23.4 us. The ramp has not changed since. `done` now rises 50 us after
`rstb` and snaps the gate to `vdd` through a W = 1, L = 0.5 pfet, which freezes both
islands at once. A strong pull-down on `rst` closes the switches within nanoseconds
whenever `rstb` falls, so lowering `en` in the middle of a release always returns the
preamp to reset.

The calibrate bench prints the feedback switch's resistance just before `done` (see the
results table, figure `calibrate.switch_mohm`). The aim there is 100 MOhm. It is met at
fast_hot and missed at tt and slow_cold, and `switch_at_snap` in `signoff/pending` keeps
it open. A faster ramp clears 100 MOhm at every corner but moves the error after trim
much further (see the design failures, "Ramp rate and the switch at the snap"). An
earlier trial on a 70 us transient of the preamp with its bias, gain stage and trim DAC,
noiseless and without the logic, pointed the same way. Three units of timing capacitor
in place of eight (2.7 times the rate) took the switch above 100 MOhm at every corner on
the schematic, but left `pre` 7.3 mV lower at fast_hot, about 150 mV at `out`.

The electrode island (about 25 pF) stops following its switch long before the snap, at
a time when the feedback switch still conducts, so its frozen charge, the sources'
noise included, reaches `pre` at a gain near 1.

## Offset after release

The calibrate deck carries both sources' thermal noise, so the frozen source noise is in
the simulated figures. The kit's devices are silent in transient, and what they would
add is calculated. Both terms are random and are combined by root sum of squares.

- The feedback switch leaves kT/C2 across C2 at the snap, which reaches `pre` at a gain
  of one: 142 uVrms at tt.
- The OTA's own noise is frozen on the feedback island. The loop makes the island follow
  the OTA's input noise up to the crossover f_c = sqrt(GBW / (2 pi R C_isl)), with
  R the switch at the snap, C_isl = 25.2 pF, the island's whole capacitance, and
  GBW = 121 times the recording loop's crossover from `stab_preamp`. The OTA goes on
  making noise after the snap, so the error that a 190 us mean of `out` would read is
  the band from 1/(2 pi 190 us) to (pi/2) f_c. Its
  density is the OTA's share of the input density that `preamp_noise` prints at 10 kHz
  (the sources' 4kT x 40 kOhm taken out), and it reaches `pre` at C1/C2.

Both terms reach `out` through the gain stage (the channel's `.ac` gain over 100). The
model bench works them out at each corner from its own decks, the switch at the snap
included, and adds them to the trimmed error's sigma (see the results table, figures
`model.trimmed_mean_mv` and `model.trimmed_sigma_mv`).

The simulated spread over the mismatch samples, which holds the sources' noise, adds to
these in squares. `make mismatch` runs 48 fresh draws at fast_hot and 16 at tt and
slow_cold and gives mean + 3 sigma at each corner with the calculated device noise
added, and the README's Recorded runs table holds its results. It also runs the leakage
bench on the same seed, corners and samples, and prints a settled population beside the
transient one, in which each sample's drift (see "Leakage bench") is added to its
trimmed error. The summary stops if a sample is in one run and not the other, if their
seeds differ, or if calibrate's `before_mv` and the leakage bench's `reset_out_mv`
differ by more than 0.5 mV. The OTA's sampled noise has been the larger calculated term.
A longer release would freeze at a higher resistance, but f_c falls only as the fourth
root of R, and the 100 us calibration time leaves little room beyond the 50 us release.

## Pseudo-resistors

Two W = 0.42, L = 1 pfets in series on each side, joined at their sources (`midp` on the
electrode side, `midn` on the feedback side), with their gates on `vpr`. Each device has
its own n-well, drawn at 2.76 x 0.90 um, and both wells of a side are tapped to that
side's reference, `vmid` on the electrode side and `prefb` on the feedback side. Every
well sits on a driven node, which supplies the well's leakage to the substrate, and every
junction of an island returns to the island's own reference, as the reset switch's
island diffusion already did.

The search trims `out` in reset, with each island tied to its reference, and the
settled recording point must be the same one. Once the switches are off, the loop holds
`xn` at `xp` plus the OTA's offset Vos, and `pre` settles where no current flows in the
feedback island's DC paths. When all of them lead to `pre`, that is `pre` = `vmid` + Vos,
as in reset. For a while XPR1's well was on `vmid` on both sides. The feedback island
then had junction paths to `vmid` about as strong as its paths to `pre`, so `pre`
settled at `vmid` + (1 + G_vmid / G_pre) x Vos, nearly twice the offset that the search
had trimmed (the design review, Review of the fourth landing, Y1). The walk takes C2/G,
about 82 ms at fast_hot and 13 s at tt, so no transient of the channel shows it.

The feedback island's whole conductance now leads to `pre`, about twice what it was
(4.86 against 2.47 pS at fast_hot, the model bench's side deck on the extracted core),
so the low corner rises with it. `signoff sim` of the `ac` bench on the extracted core
gives 3.90 Hz at fast_hot, within the 10 Hz of the `f_low` row. The calibrate transient
hardly moves: samples 1 and 2 at fast_hot end at +15.47 and -19.43 mV after trim,
against +15.55 and -19.56 mV with XPR1's well on `vmid` (`signoff sim` of calibrate with
`--samples 2`, extracted core).

The cost is that the feedback island's junctions now sit in wells on `pre`. A large
negative swing of `pre` can forward bias them, as it already could the feedback
switch's island diffusion (see "Recovery after a large input").

### Leakage bench

`benches/leakage.sp` compares the two points directly. It takes the channel's operating
point at code 32 (the code of `benches/recording.inc`) in reset, with `rstb` and `done`
low and the switches on, and settled in recording. The trim DAC's half-step sink is on
while `rstb` is low, so `out` in reset sits half a step high on purpose, and the release
removes that step. The bench adds the same half step back (`benches/dac_half_step.inc`,
the value that calibrate uses for its search residue), so that only the islands' move
counts.

| Figure | Meaning |
| --- | --- |
| `reset_out_mv`, `recording_out_mv` | `out` - `vmid` in reset and settled in recording |
| `reset_pre_mv`, `recording_pre_mv` | `pre` - `vmid` in reset and settled in recording |
| `half_step_mv` | half step added back: 4.10, 3.65 and 4.80 mV at tt, slow_cold and fast_hot |
| `drift_signed` | `recording_out_mv` - `reset_out_mv` + `half_step_mv` |
| `drift_mv` | magnitude of `drift_signed`, held within 10 mV by the `leakage` row |
| `gmin_move_mv` | move of `recording_out_mv` between gmin 1e-22 and 1e-20, at most 0.2 mV |

The drift follows each sample's offset, so the row runs 8 mismatch samples at every
corner. The reset point is the state in which calibrate reads its error before trim,
and signoff gives sample k the same draw in every bench, so a sample's `reset_out_mv`
matches calibrate's `before_mv`. In two samples at each corner (`signoff sim` of
calibrate with `--samples 2`, extracted core) the two agreed within 0.13 to 0.14 mV,
while the samples' own spread is near 12 mV. The islands' own conductance falls to about 1e-16 S at slow_cold, so the recording point is
taken at gmin 1e-22 and again at 1e-20. ngspice can land on a false recording point,
and then its fallback transient leaves an island far from its reference, so an island
more than 10 mV from its reference fails the run. Good points hold every island within
about 1 mV.

No extraction sees a well's junction to the substrate, so the bench also places the
kit's diode at each drawn well, on the node the well is tapped to, 20 % larger on the
feedback side. The kit's junction model carries a saturation current near 1e-30 A per
um2, and what reads as 5 fA at the default gmin is gmin itself, so the deck scales the
diode so that the single well drawn before (3.44 x 1.46 um) leaks 5.0 fA at 27 C and
0.9 V of reverse bias, 3.75 fA for each well drawn now. The model's own eg and xti then
raise it 581 times at 70 C. With every well on a driven node these diodes only load
`vmid` and `pre`.

The figures below come from `signoff sim signoff/mekspikefront.toml leakage --corner
tt,slow_cold,fast_hot --samples 8` on the extracted core with signoff's default seed,
once with the present wells and once with XPR1's well on `vmid` on both sides (schematic
and layout as they were before, with the same bench). Each row gives `drift_signed` of samples 1 to 8 in mV, and
"no point" marks a sample whose recording point was not found, which fails the run.

| Corner | Wells | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Worst `drift_mv` |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | both on the reference | +0.26 | +0.06 | +0.23 | -0.09 | +0.24 | -0.11 | -0.21 | -0.25 | 0.26 mV |
| tt | XPR1 on vmid | -2.53 | no point | -0.19 | no point | -1.75 | -7.63 | -6.89 | -9.73 | 9.73 mV and 2 failed |
| slow_cold | both on the reference | +0.21 | +0.01 | +0.19 | -0.12 | +0.19 | -0.17 | -0.23 | -0.32 | 0.32 mV |
| slow_cold | XPR1 on vmid | -1.41 | +1.45 | +0.91 | -2.98 | -0.69 | -6.43 | -5.69 | -8.64 | 8.64 mV |
| fast_hot | both on the reference | +0.27 | +0.06 | +0.26 | -0.10 | +0.25 | -0.11 | -0.19 | -0.26 | 0.27 mV |
| fast_hot | XPR1 on vmid | -6.44 | -2.46 | -3.44 | -9.28 | -6.06 | -14.88 | -13.98 | -18.18 | 18.18 mV |

With the present wells `pre` moves by less than 2 uV between the two points. The
residue at `out` is the half-step sink's own mismatch, which the fixed half step of each
corner does not follow, so it repeats from corner to corner sample by sample. The
feedback island's junction to `vmid` sent the drift to -18.2 mV at fast_hot, and at tt
two of its recording points were not found (see the design failures, "False recording
points of the leakage bench").

### Before the tie

The two devices of a side first shared one floating well on their middle node. The
figures below come from an earlier form of the leakage bench, which compared the
recording point with the well leakage against the same point with the leakage scaled
down a million times, from `signoff sim` at each corner with `--samples 0`, on the
extracted core and with `--schematic`.

| Corner | View | Drift, shared floating well |
| --- | --- | --- |
| tt | extracted | 0.889 mV |
| | schematic | 0.859 mV |
| slow_cold | extracted | 0.005 mV |
| | schematic | 0.016 mV |
| fast_hot | extracted | 93.3 mV |
| | schematic | 93.2 mV |

Note that the floating well was low even without the added diode. The devices' own
junction and gate currents held `midp` 221 mV and the island 83 mV below `vmid` at tt
(extracted), equal on both sides without mismatch, so only their difference reached
`out`. At fast_hot the leakage of the old well was 2.9 pA, and its 20 % imbalance moved
`out` by 93 mV. The gmin of 1e-20 and 1e-22 gave the same drift to the printed digit at
every corner.

## Recovery after a large input

`benches/recovery.sp` records with the trim code fixed at 32 and drives one period of
a 5 mVpp differential 1 kHz burst, which swings `pre` by about 480 mV and rails `out`.
It runs one second with the burst and one without, both from an operating point at
gmin 1e-18, and prints `out` - `vmid` 30 ms and 1 s after the burst (`out_30ms_mv`,
`out_1s_mv`) and the difference from the quiet run (`shift_30ms_mv`, `shift_1s_mv`).
The quiet run drifts by up to 2.4 mV over the second at slow_cold, which is the
solver's own residue on the islands. The results table carries these figures
(`recovery.out_30ms_mv`, `recovery.out_1s_mv`, `recovery.shift_30ms_mv` and
`recovery.shift_1s_mv`). With the shared floating well, `signoff sim` of the recovery
bench with `--samples 0` on the extracted core gave:

| Corner | `out` before | `out_30ms_mv` | `out_1s_mv` | Shift at 30 ms | Shift at 1 s |
| --- | --- | --- | --- | --- | --- |
| tt | -13.4 mV | -13.4 mV | -13.6 mV | +0.06 mV | +0.19 mV |
| slow_cold | -9.0 mV | -9.6 mV | -11.3 mV | -0.25 mV | +0.15 mV |
| fast_hot | -20.1 mV | +0.8 mV | -19.6 mV | +20.7 mV | -0.27 mV |

The floating middle node of the feedback side stored the swing's charge, and it leaks
away with the pseudo-resistor's own time constant, which is 58 ms at fast_hot (a
2.75 Hz low corner).

With both wells of the feedback side on `prefb`, as now, the feedback island's junctions
sit in wells that follow `pre`, and the burst's negative half forward biases them. The
same `signoff sim` on the extracted core gave:

| Corner | Wells | `out` before | `out_30ms_mv` | `out_1s_mv` | Shift at 30 ms | Shift at 1 s |
| --- | --- | --- | --- | --- | --- | --- |
| tt | both on the reference | -13.4 mV | -5.3 mV | -13.8 mV | +8.2 mV | -0.33 mV |
| slow_cold | both on the reference | -9.0 mV | -9.0 mV | -9.6 mV | +0.11 mV | +0.08 mV |
| fast_hot | both on the reference | -20.1 mV | +115.4 mV | -19.8 mV | +135.5 mV | +0.18 mV |
| fast_hot | XPR1 on `vmid` | -28.0 mV | -9.7 mV | -27.9 mV | +18.5 mV | -0.27 mV |

The shift is gone a second after the burst at every corner, but 30 ms after it the
output at fast_hot sits 135 mV away, seven times as far as with XPR1's well on `vmid`.
On the schematic at fast_hot the shift was 130 mV, and 62 mV with XPR1's junction areas
set to zero, so about half comes from XPR1's forward-biased junctions and the rest from
its channel with the body on `pre`. An earlier trial with both wells on `prefb` had
given 18.6 mV (see the design failures, "Feedback well on pre"), which these runs do not
reproduce. The recovery rows are reported only, while the `leakage` row holds the
settled point, so the wells stay on the references.

## Layout

`layout/preamp.py` draws the core (its area is in the results table, figure
`preamp.area_um2`). The two C1 arrays sit side by side above the OTA, mirrored about the
vertical axis, each with its C2 unit inside and a ring of dummy units. The input pair is
four rows of fingers in a common centroid (ABBA, BAAB) with a cs shield between the top
row and the reset buses. The mirror load is interdigitated. Cc, the two filter
capacitors and the timing capacitor share a second field below, and the reset capacitor
takes six rows under it, with its switch and dummies beside Cc's plate at the field's
right end. The `rst` and `run` lines reach them on met3 outside the field's right edge,
behind a vss line that keeps their edges off Cc's `nz` plates. The timing column is the
field's left edge, behind a met4 vss line, and its lead leaves on the far left, and cs
and vdd metal lie under `swg` where it crosses the tail and the `vbpf` bar. The islands
see 1.218 fF (`xn`) and 1.177 fF (`xp`) of `swg` in the extraction of commit 57954cc.

Each pseudo-resistor sits in its own well, and both wells of a side go to its reference.
The inner device's well is tapped at its inner end, and the outer device's at its outer
end and joined in met1 to the reference. On the electrode side the inner tap drops to a
met2 `vmid` bus below the rows, and on the feedback side it rises to the `prefb` bus.
li labels name the middle nodes `midp` and `midn`, so that benches reach them by the same
names on the schematic and the extraction.

`make layout` writes `build/gds/preamp.gds`, and `layout/plot_layout.py` draws
`doc/plots/preamp_layout.png` from it. DRC (KLayout and Magic) and LVS run in
`signoff run signoff/preamp.toml`.

## Figures

The results tables of the README and the datasheet carry the preamp's phase margins in
recording and reset and over the release (`stab_preamp.pm_deg`,
`stab_preamp.release_pm_20k_deg`, `stab_preamp.release_pm_5k_deg`), the ringing in the
release (`release_step.settle_us`), the input noise of the core and of the channel
(`preamp_noise.noise_uvrms`, `noise.noise_uvrms`), the leakage drift and the recovery.
The rows below are not in those tables. The tail's source-drain voltage and the
schematic's channel noise were taken before the wells were tied, from `signoff run
signoff/mekspikefront.toml` and `signoff sim signoff/mekspikefront.toml ac noise
calibrate stab_preamp cmrr --schematic` on the same commit. The crossover comes from
`signoff sim` of `stab_preamp` with `--samples 0` after the first tie of the wells.

| Figure | View | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Tail source-drain voltage | extracted | 609 mV | | |
| Recording loop crossover | extracted | 14.3 kHz | 12.0 kHz | 17.4 kHz |
| Channel input noise | schematic | 3.38 uVrms | 3.27 uVrms | 3.55 uVrms |

The release sweep's worst margins lie where the switch is between about 0.5 and 10 MOhm
(0.9, 2.4 and 9.7 MOhm at fast_hot, tt and slow_cold with 20 kOhm sources, in the same
run as the crossover). `benches/release_step.sp` holds the gate there (0.80, 0.525 and
0.30 V), steps the input by 20 uV differentially, and prints the time from the step
until `pre` last leaves a band of 1 % of its largest excursion around its final value.
The loop rings at about 70 kHz (tt) and loses about half its amplitude a half period, so
it takes tens of microseconds to settle, far beyond the 5 us aim. Neither the margin nor
the settling meets its aim yet, and `release_ringing` in `signoff/pending` keeps the
ringing open. Ramping faster through this region cost far more in the error after trim
(see the design failures, "Ramp rate and the switch at the snap"). By design the preamp
draws 26 uA (16 in the tail, 8 in the second stage and two 1 uA diodes), the largest
share of the supply power that the record bench measures (figure `record.power_uw`).
