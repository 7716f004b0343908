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
5.4 kOhm at tt. The electrode switch (`xp` to `vmid`) is half as wide. While the gate
ramps, each switch couples charge into its island. The feedback island sheds part of it
through its switch into `pre`, while the electrode island keeps all of it, so equal
widths left about +72 mV at out at fast_hot on the schematic. At half width the
nominal noiseless offset of the extracted core is within 25 mV at every corner (see the
figures below).

When `rstb` rises, `run` and `runb` follow through two inverters. `run` opens both
bias-filter bypasses and turns on the replica, and one inverter later `runb` turns on
the charge path, so the filters are open before the switches begin to fade. A replica
of the switch, a stack of two W = 4.5, L = 0.15 pfets from `vmid` with its gate on
`swg`, draws a current proportional to the switch's conductance. Two mirrors (W = 2,
L = 2) return three times that current into the 1.65 pF timing capacitor on `swg`. The
switch's resistance therefore rises by a nearly fixed share of one e-fold per R times
C2, so the ramp is fast while R is small and slows down as R grows. In a noiseless
calibrate run at tt (extracted core, the `swg` waveform written out and mapped through
`sweeps/switch_resistance.py --table`) the share is 0.21 to 0.29 over the whole release.
The switch passes 0.5 to 10 MOhm, where the release sweep of `stab_preamp` finds its
worst margins, between 0.5 and 8.7 us after `rstb`, and reaches 30 MOhm at 23.4 us.
`done` rises 25 us after `rstb` and
snaps the gate to `vdd` through a W = 1, L = 0.5 pfet, which freezes both islands at
once. A strong pull-down on `rst` closes the switches within nanoseconds whenever
`rstb` falls, so lowering `en` in the middle of a release always returns the preamp to
reset.

The gate voltage just before `done` and the feedback switch's resistance there, from
the calibrate runs of the sign-off (eight samples each, extracted core) and
`sweeps/switch_resistance.py`:

| Corner | Gate at done | Switch resistance at done | R times C2 |
| --- | --- | --- | --- |
| tt | 0.682 V | 32 MOhm | 6.6 us |
| slow_cold | 0.417 V | 146 MOhm | 30 us |
| fast_hot | 1.02 V | 24 MOhm | 5.0 us |

The electrode island (about 25 pF) stops following its switch long before the snap, at
a time when the feedback switch still conducts, so its frozen charge, the sources'
noise included, reaches `pre` at a gain near 1.

## Offset after release

The calibrate deck carries both sources' thermal noise, so the frozen source noise is in
the simulated figures. The kit's devices are silent in transient, and what they would
add is calculated here. Both terms are random and are combined by root sum of squares.

- The feedback switch leaves kT/C2 across C2 at the snap, which reaches `pre` at a gain
  of one: 142 uVrms at tt.
- The OTA's own noise is frozen on the feedback island. The loop makes the island follow
  the OTA's input noise up to the crossover f_c = sqrt(GBW / (2 pi R C_isl)), with
  C_isl = 25.2 pF, the island's whole capacitance, and GBW = 121 times the recording
  loop's crossover from `stab_preamp`. What the 190 us window does not average away is
  the band from 1/(2 pi 190 us) to (pi/2) f_c. Its density is the OTA's share of the
  input density that `preamp_noise` prints at 10 kHz (the sources' 4kT x 40 kOhm taken
  out), and it reaches `pre` at C1/C2.

Both terms reach `out` through the gain stage (the channel's `.ac` gain over 100). The
figures below are calculated from the extracted core's `stab_preamp`, `preamp_noise`
and `ac` runs and the resistances above.

| Corner | OTA density | f_c | Switch kT/C2 at out | OTA noise at out | Both, rms |
| --- | --- | --- | --- | --- | --- |
| tt | 18.1 nV/rtHz | 18.4 kHz | 2.74 mV | 5.85 mV | 6.46 mV |
| slow_cold | 17.8 nV/rtHz | 7.9 kHz | 2.61 mV | 3.69 mV | 4.52 mV |
| fast_hot | 18.7 nV/rtHz | 23.4 kHz | 2.92 mV | 6.81 mV | 7.41 mV |

The simulated spread over the mismatch samples, which holds the sources' noise, adds to
these in squares. At fast_hot the 32-sample run of `make mismatch` gives a mean of
+15.3 mV and a sigma of 15.6 mV, with none of the 32 over 50 mV. With the calculated
7.4 mVrms the sigma is 17.3 mV, and a normal fit puts about 2 % of power-ups at fast_hot
above the specification's 50 mV. The OTA's sampled noise is the larger calculated term.
A longer release would freeze at a higher resistance, but f_c falls only as the fourth
root of R, and the calibration time leaves no room for it.

## Pseudo-resistors

Two W = 0.42, L = 1 pfets in series on each side, joined at their sources and their own
n-well, with their gates on `vpr`. The floating well is drawn at 3.44 x 1.46 um
(5.0 um2, 9.8 um of perimeter). No extraction sees its junction to the substrate. The
kit's ps2nw diode model gives 5.0 fA at 0.9 V of reverse bias for that size, and the
same at 0, 27 and 70 C, since the model carries no temperature dependence, so the
figure at 70 C is an underestimate. The current is drawn through the two halves from
the island and its reference, and both sides carry the same well, so only their
mismatch reaches `out`.

## Layout

`layout/preamp.py` draws the core in 114,570 um2 (`preamp.area_um2`). The two C1 arrays
sit side by side above the OTA, mirrored about the vertical axis, each with its C2 unit
inside and a ring of dummy units. The input pair is four rows of fingers in a common
centroid (ABBA, BAAB) with a cs shield between the top row and the reset buses. The
mirror load is interdigitated. Cc, the two filter capacitors and the timing capacitor
share a second field below. The timing column is the field's left edge, behind a met4
vss line, and its lead leaves on the far left, and cs and vdd metal lie under `swg`
where it crosses the tail and the `vbpf` bar. The islands see 1.218 fF (`xn`) and
1.150 fF (`xp`) of `swg`.

`make layout` writes `build/gds/preamp.gds`, and `layout/plot_layout.py` draws
`doc/plots/preamp_layout.png` from it. DRC (KLayout and Magic) and LVS run in
`signoff run signoff/preamp.toml`.

## Figures

The extracted core's figures come from `signoff run signoff/mekspikefront.toml`, the
schematic's from `signoff sim signoff/mekspikefront.toml ac noise calibrate stab_preamp
cmrr --schematic`, both on the same commit. Calibration rows are over the eight
mismatch samples of each corner.

| Figure | View | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Tail source-drain voltage | extracted | 609 mV | | |
| Recording loop crossover | extracted | 14.3 kHz | 12.0 kHz | 17.4 kHz |
| Preamp phase margin, worst mode | extracted | 79.2 deg | 76.5 deg | 75.2 deg |
| Release sweep, worst margin, 20 kOhm | extracted | 25.4 deg | 26.9 deg | 23.3 deg |
| Release sweep, worst margin, 5 kOhm | extracted | 18.1 deg | 20.2 deg | 15.1 deg |
| Input noise of the core, `preamp_noise` | extracted | 3.39 uVrms | 3.28 uVrms | 3.57 uVrms |
| Channel input noise | extracted | 3.40 uVrms | 3.29 uVrms | 3.57 uVrms |
| Channel input noise | schematic | 3.38 uVrms | 3.27 uVrms | 3.55 uVrms |
| Nominal error after trim, noiseless (`sweeps/calibrate_runs.py --noiseless`, seed 1) | extracted | +1.2 mV | +4.8 mV | +24.4 mV |

The release sweep's worst margins lie where the switch is between about 0.5 and 10 MOhm
(0.9, 2.4 and 9.7 MOhm at fast_hot, tt and slow_cold with 20 kOhm sources). By design the preamp draws 26 uA (16 in the tail, 8 in
the second stage and two 1 uA diodes), the largest share of the 58.3 uW that the record
run measures at tt.
