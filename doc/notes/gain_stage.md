# Gain stage and trim DAC

The gain stage amplifies the preamp output `pre` by 20 (26.0 dB) around `vmid` and drives the 2 pF ADC load on `out`. It is a two-stage Miller amplifier in a non-inverting connection, with Rf (950 kOhm) from `out` to `fb` and Rg (50 kOhm) from `fb` to `vmid` inside the cell. The trim DAC injects a bipolar current into `fb`, so each trim step moves `out` by ILSB x Rf (about 8 mV) without touching the signal path. Both cells take their bias from `vbn` and `vbp` in the shared convention, and neither holds an ideal source.

## Gain stage

The first stage is an nfet_01v8 pair (W=20 L=8 a side, as two devices) with a 2 uA tail, low-Vt nfet cascodes and a pfet_01v8_lvt mirror load (W=26 L=8 a side, as two devices). The cascode gates sit on `vmid`. Their threshold is about 0.15 V below the input pair's, which leaves the input pair 0.13 V of VDS at slow_cold, so no extra bias branch is needed. The second stage is a pfet_01v8_lvt common source (W=40 L=4) with a 3 uA nfet sink. Its current density matches the mirror load, so the first-stage output rests next to the mirror node at every corner.

Compensation is 0.66 pF (MIM, 18 x 18 um) in series with 100 kOhm from the first-stage output to `out`. The resistor is larger than 1/gm of the output device, so its zero moves into the left half plane near the output pole and adds about 4 degrees of margin.

Rf and Rg are built from 20 equal res_high_po segments (W=0.35 L=49.3, about 50 kOhm each), 19 for Rf and one for Rg. The gain therefore rests on segment matching alone. The nulling resistor uses two more of the same segments. Note that res_high_po is about 1 kOhm per um at W=0.35 (roughly 350 Ohm per square), so Rf is close to 1 mm of poly in total.

| Port | Function |
| --- | --- |
| `vdd`, `vss` | Supply |
| `pre` | Non-inverting input, the preamp output near `vmid` |
| `vmid` | Reference for Rg and the cascode gates |
| `fb` | Summing node (Rf, Rg and the trim DAC) |
| `vbn` | Bias, five nfet W=2 L=4 units are mirrored from it |
| `vbp` | Not used, kept for the common bias interface |
| `out` | Output, 2 pF load |

The supply current is 5 x Iref, which is 4.8 uA at tt. Gain-stage offset is set by the input pair (0.38 mV sigma between the two sides, from its area) and the mirror load (up to 0.65 mV referred to the input, from its area and the gm ratio of 0.6). A 60-instance mismatch run (tt_mm library section, one draw per instance, one fixed seed) gives 0.65 mV input-referred sigma, about 13 mV at `out`. The first stage has 57.6 dB of gain and the second 29.6 dB at tt, with the 1 MOhm of Rf + Rg as its load. At slow_cold the output stays linear from 0.1 V to vdd - 0.1 V with an input error below 0.1 mV, so an untrimmed offset of a few hundred mV does not clip.

### Results

The stab_gain bench (bias cell, the trim DAC at code 32, 2 pF on `out`) prints the phase margin, the closed-loop -3 dB corner and the headroom of the input pair and the tail at every corner, and the generated results tables of the README and the datasheet carry those. The headroom is Vds - Vdsat: Vds from node voltages (`c1`, `c2` and `tail` against ground) and Vdsat from the kit's BSIM4 model of `XM1A`, `XM2A` and `XMT1`, so the bench needs the gain stage as its schematic. The other figures it prints are below, from `signoff sim signoff/mekspikefront.toml stab_gain --corner tt,slow_cold,fast_hot` (schematic).

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Loop-gain crossover (kHz) | 221 | 174 | 284 |
| Closed-loop gain at 10 Hz (dB) | 26.00 | 26.00 | 25.99 |
| Open-loop gain at 10 Hz (dB) | 86.6 | 86.2 | 84.1 |
| Input pair Vds, lower side (mV) | 152 | 130 | 179 |
| Tail Vds (mV) | 279 | 185 | 377 |
| Supply current (uA) | 4.84 | 3.91 | 6.37 |

The supply current follows Iref, which the bias cell sets at about 0.78 uA at slow_cold and 1.27 uA at fast_hot. The closed-loop gain of 26.00 dB is a gain of 19.95 against the 20 of 1 + Rf/Rg.

The search decides on both clock edges, so each code is held for half a clock period (5 us) before the comparator reads it. A code step must settle within that time. The closed-loop corner is lowest at slow_cold (see the results table, figure `stab_gain.f_closed_hz`). With a single-pole response a corner of 220 kHz, for example, is a time constant of 0.72 us, so 5 us is 6.9 time constants and leaves 0.1 % of the step. No size was changed for the both-edge search. A transient at slow_cold showed a 32-code step (about 220 mV at `out` there) within 0.5 mV of its final value after 5 us, and a 16-code step within 0.1 mV.

### Loop-gain measurement

Rf and the gate of the feedback-side input device meet at `fb` inside the cell, so no single wire of the loop reaches a port and a series probe cannot be inserted. The bench instead injects an AC current into `fb` and, in a second run, into `out`, with the loop closed throughout. From the four node voltages it forms the 2 x 2 admittance matrix between the two nodes. Everything between them is reciprocal except the amplifier's forward path, so the non-reciprocal part (y21 - y12) is the amplifier, and its return ratio is the loop gain:

T = -(y21 - y12) y12 / (y11 y22 - y12^2)

To check this, we ran the same cell with the feedback-side gate brought out on its own node and measured the loop with Tian's method at that gate. The two agree within 0.05 degree and 0.3% in crossover at tt, ss and ff. A closed-loop error-signal estimate, v(fb) / (v(pre) - v(fb)), reads about 1 degree high and is not used.

## Trim DAC

The DAC is offset binary. With `code` = `trim5`..`trim0` it delivers

I(into fb) = (code - 31.5) x ILSB

so code 63 pushes 31.5 LSB into `fb` and lowers `out`, and code 0 pulls 31.5 LSB out of it. While `rstb` is low (idle and calibration) a half unit takes another half LSB out of `fb`. Every comparison of the search then sees `out` half a step higher, and the code that the search keeps leaves `out` within half a step of the comparator's threshold once `rstb` rises and the half unit turns off. The half unit is one unit sink at twice the unit's length, with the unit's cascode and switches (`trim_dac_half`).

Each LSB is an nfet sink (W=1 L=10) with an nfet cascode (W=1 L=2) and two nfet switches. The unit sinks out of `fb` while its bit is low and dumps its current to `vdd` while the bit is high. Bit k has 2^k separate unit instances, 63 in all. A fixed mid-scale source adds 31.5 LSB into `fb`. It is made of seven replica units whose current passes through a 2:9 pfet_01v8_lvt mirror (W=2 L=10). Every input has two transistor inverters, the first driving the `fb` switches and the second the dump switches.

The reference is a stack of eight pfet W=4 L=4 devices on `vbp`, which carries 0.96/8 of Iref into a diode of 14 units under one cascode. ILSB is therefore Iref/117, and ILSB x Rf follows Iref x Rbias because both resistors are res_high_po. The cascodes hold every unit at the diode's VDS whatever `fb` does. This keeps the replica and the units in ratio and makes the DAC output resistance about 120 MOhm, against 47.5 kOhm for Rf || Rg.

| Port | Function |
| --- | --- |
| `vdd`, `vss` | Supply |
| `trim5` ... `trim0` | Code, MSB first, 0 / vdd logic levels |
| `rstb` | Preamp reset release, low turns the half-LSB sink on |
| `vbn` | Not used, kept for the common bias interface |
| `vbp` | Bias, the reference stack hangs from it |
| `fb` | Output current, into the gain stage summing node |

### Results

All 64 codes were swept at tt into the gain stage with the bias cell (plain ngspice, tt library section, 1.8 V, 27 C), with the units at W=1 L=10. ILSB is 8.38 nA, the step at `out` is 7.95 mV and the transfer is linear within 0.002 LSB. Nonlinearity comes from unit mismatch. Eight DAC instances in one mismatch run (tt_mm, one fixed seed, 64 codes each) show a worst DNL of 0.44 LSB and a worst INL of 0.35 LSB, against a budget of 0.5 LSB (4.6 mV at `out`). ILSB varies by 1.0% sigma between instances. The first sizing (W=2 L=20) gave 0.20 and 0.12 LSB, but its reference settled only about 100 us after the supply ramp, after the enable.

The table below comes from the first sizing (W=2 L=20) and was not run again with the present one. Step, range and supply current follow the unit ratio, which the resizing kept.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Step at `out` (mV) | 7.95 | 6.96 | 9.33 |
| Trim range at `out` (mV) | +/- 250 | +/- 219 | +/- 294 |
| Mid-scale error, nominal (LSB) | +0.39 | +0.20 | +0.61 |
| Supply current, code 0 / 63 (uA) | 0.44 / 0.97 | 0.36 / 0.78 | 0.70 / 1.39 |

The tt and fast_hot rows come from the bias cell. The slow_cold row uses an ideal 0.78 uA reference in place of the bias cell, which is the Iref the stab_gain bench shows there. Its tt and fast_hot results match the bias cell's within 0.4%. The step tracks Iref x Rbias of the bias cell, which rises with temperature, so the step is not constant across corners.

The mid-scale error is the DAC current at code 31.5, in LSB. It comes from the pfet mirror running at a lower VSD on its diode side than on its `fb` side, and it adds to a random part of 0.36 LSB sigma. Both shift the trim range by a few mV at `out` and are removed by calibration.

## Limitations

The DAC draws up to 1.39 uA at fast_hot with code 63, because Iref is 1.27 uA there. The step at `out` varies from 7.0 to 9.3 mV over the corners for the same reason. The mid-scale point sits 0.2 to 0.6 LSB above code 31.5.
