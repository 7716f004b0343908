# Bias and comparator

The bias cell is a beta multiplier that sets a reference current Iref of about 1 uA with a res_high_po resistor, plus a start-up latch that carries no current once the reference runs. The comparator is a StrongARM latch that compares `out` with `vmid` after every clock edge and holds its decision in a set-reset latch until the next one. It draws current only in the short time from a clock edge to its decision, and nothing switches inside it while `cmp_en` is low.

## Bias

| Port | Function |
| --- | --- |
| `vdd`, `vss` | Supply |
| `vbn` | Gate of the diode nfet_01v8 W=2 L=4 that carries Iref |
| `vbp` | Gate of the diode pfet_01v8 W=4 L=4 that carries Iref |

The two diodes of the bias convention are the core itself, so the cell needs no extra output branches. M1 (the `vbn` diode) and M2 (four repeated W=2 L=4 units) form the 1:4 nmos pair, M2 sits on about 67 kOhm of res_high_po (four segments W=0.35 L=16), and M3 (the `vbp` diode) with its copy M4 closes the loop. Both branches carry Iref, and the cell draws 2 x Iref in total.

The pair runs in moderate inversion, so Iref goes as R^-1.25 rather than 1/R. A trim step ILSB x Rf therefore moves as R^-0.25, within about 4% over the resistor corners, and the rest of its spread comes from temperature and process. The drop across the resistor is 66 mV at tt. At tt, Iref rises by 2.8% from 1.62 V to 1.98 V (DC sweep). There is no headroom for cascodes at slow_cold, where M3 alone takes 1.23 V and leaves 0.33 V for M2.

### Start-up

While the core is off, `vbp` sits near `vdd` and `vbn` near `vss`. MSET (gate on `vbp`, source on `vbn`) then pulls `kickb` low, the latch raises `kick`, and MK pulls `vbp` to ground, so M4 charges `vbn` hard. As soon as `vbn` carries current, MRST (W=8 L=4 on `vbn`) clears the latch. Running, `vbp - vbn` stays between -0.3 V (ss, 0 C, 1.62 V) and +0.23 V (ff, 70 C, 1.98 V), so MSET stays off, and the latch holds `kick` at 0 V with no current in any start-up device (below 20 pA in simulation).

The latch pfets are W=0.42 L=20, the weakest devices of the cell, so that MSET and MRST overpower them at every corner. With stronger latch pfets (L=16, MRST at one unit), the operating point at ff, 70 C and 2.1 V came out half set, with `kick` at 0.73 V and 2.3 uA of reference current. The present sizes give the running state in the operating point at all 60 combinations of tt, ss, ff, sf and fs, 0, 27 and 70 C, and 1.62, 1.8, 1.98 and 2.1 V. The zero-current state is not a solution there, because MSET would be on.

Start-up was also checked outside the bench, from all nodes at zero: ramps of 50 ns, 1 us, 10 us, 100 us and 1 ms at ss, tt and ff, with 3 pF or 10 pF on `vbn` and `vbp` for the mirror gates of the other blocks. Every case started, and the current was within 5% at most 3.6 us after the end of the ramp (the fast ramps with 3 pF).

### Results

From `signoff sim signoff/mekspikefront.toml startup --corner NAME` (the startup bench: 10 us linear ramp from 1 us, `uic` from all nodes at zero, one mirror unit on each output, final values averaged over 180 to 200 us).

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Iref from the `vbp` unit (uA) | 0.977 | 0.797 | 1.277 |
| Iref from the `vbn` unit (uA) | 1.024 | 0.833 | 1.339 |
| Bias cell supply current (uA) | 1.95 | 1.59 | 2.55 |

The `vbn` unit reads about 5% above the `vbp` unit because its drain sits at `vdd` rather than at its gate voltage. The time from the end of the ramp until the current stays within 5% of its final value is in the results table, figure `startup.settle_us`. A reference that never starts (the start-up removed) reads settle_us = 189, the whole window after the ramp.

## Comparator

| Port | Function |
| --- | --- |
| `vdd`, `vss` | Supply |
| `out` | Positive input, the gain stage output |
| `vmid` | Negative input, the mid-supply reference |
| `clk` | 100 kHz clock, a decision follows each of its edges |
| `cmp_en` | Enable, the comparator is held in reset, its clock stopped and `cmp` at 0 while low |
| `vbn` | Bias, gate of the tail current source |
| `vbp` | Bias, unused, kept for the common bias interface |
| `cmp` | Decision, 1 when `out` > `vmid`, held until the next decision |

The comparator decides once after every clock edge, rising or falling, which lets cal_sar take one bit per half period. `clk` passes a gate that holds it at 0 while `cmp_en` is low (`clkg`), then a delay line of four slow inverters (L = 2, each loading a 5 x 5 um MIM capacitor) and two squaring inverters, and an XNOR of `clkg` and its delayed copy is low for the line's delay after every edge. The latch precharges while that strobe is low, and also while `cmp_en` or its late copy `en_late` is low, with `lp`, `ln`, `xp` and `xn` at `vdd`. It evaluates otherwise, so it precharges for 45 to 48 ns after each edge at tt (29 to 84 ns over the corners) and then decides. The input pair is nfet_01v8, four W=4 L=2 units a side.

The tail is a current source of two W=1 L=1 devices on `vbn`, about 2 x Iref, behind a short switch. The switch is closed whenever `cmp_en` is high and the latch has not yet decided, so the tail runs through the precharge as well as the integration, and it opens once `lp` and `ln` have parted. Nothing precharges the tail node. Between decisions it sits near `vmid` - Vt, held by the pair, and it never comes near `vdd`. Running the tail through the precharge matters because the pair takes part of its channel charge from its drains. If the channel forms while `xp` and `xn` float, as it did when the switch closed only at the end of the precharge, it lifts them well above `vdd` (Design failures, Pair drains lifted by the pair's own channel). With the tail already running, the precharge devices hold the drains while the channel forms, and at the end of the precharge only the drains start to fall. The pair integrates at about 1 uA a side, close to weak inversion.

The current-source devices have about the current of the bias diode (W=2 L=4) at an eighth of its gate area. Their drain drops to `vss` whenever the switch opens, so their gate charge changes at every strobe, and `vbn` is shared with the gain stage. With full W=2 L=4 units that kicked `out` by 2.2 mV close to every decision. At W=1 L=1 the kick is 0.3 mV (Design failures, Tail mirror kicking the shared bias).

Each input reaches its gate through 500 kOhm of res_high_po and a 1 pF MIM capacitor to `vss`, the same on both sides. The pair draws its channel charge from the 1 pF, as a common-mode step on both gates, and `out` sees that charge only through 500 kOhm. This matters because `vmid` is stiff (100 Ohm in the channel fixture) while `out` is not. The gain stage drives `out` with about 50 kOhm from 0.4 to 6 MHz, so without the filters the charge lands on the 2 pF alone, and the decision was made with a kick of about 2 mV on `out` only. The filters add a 0.5 us pole (about 0.6 us at slow_cold). Together with the gain stage's 0.72 us at slow_cold, a 32-code step should leave roughly 1 mV at the decision 5 us later (an estimate from the two time constants, not a simulation).

`lp` and `ln` each drive one inverter and nothing else. With the set-reset latch directly on them, the input capacitance of its gates changed with the stored state and the trip point followed the previous decision by more than 1 mV. The inverter outputs set and reset a NOR latch, whose reset input also takes the inverted `cmp_en`. Once `lp` and `ln` have parted, an XOR of the inverter outputs opens the tail switch. Left on, the tail drains the input pair into full inversion, and with the gain stage driving `out` that charge came back at the next precharge as an 18 mV kick. A pfet between `lp` and `ln`, on during the precharge, pulls the high side down toward the low side as the precharge starts, so the rising low side cannot push it above `vdd`.

`cmp` changes 45 to 122 ns after an edge over the corners at 1 mV overdrive and then holds through the next strobe, when the precharge leaves both latch inputs idle. cal_sar registers `cmp` on the edge that starts the next strobe, so that read has the strobe and the integration as hold margin. The logic runs at L = 0.3, because at L = 0.15 its leakage alone made the reset current 160 nA at fast_hot.

### Enable

While `cmp_en` is low, `clkg` stays at 0, so the delay line, the edge detector and the latch hold still, and `clk` only drives two gates of the clock gate. The reset current with the clock running is 0.11 nA at tt, against 52 nA when the line followed `clk` (a stopped line also leaves no forced time points in the long transients of the whole channel).

In the channel `cmp_en` rises about 7 ns after a clock edge, edge 0 of the search, which can be of either polarity. The tail switch closes at once and the tail starts to settle from `vmid` - Vt to its working level, which takes some tens of ns from the 2 uA. What happens to the clock depends on the edge.

- After a rising edge, `clk` is high, so `clkg` rises with `cmp_en`, and the delay line makes a normal strobe from there.
- After a falling edge, `clk` is low and `clkg` stays at 0, so no strobe starts.

In both cases the latch also waits for `en_late`, which follows `cmp_en` by about 50 fF x 0.9 V / Iref through a slow stage biased from `vbn`, so it tracks the tail current over the corners. The precharge therefore lasts about a strobe whatever the polarity, and the tail has settled when the latch starts to evaluate. `en_late` also covers the gap after a rising edge in which `clkg` has risen but the XNOR has not yet fallen, in which the latch would otherwise evaluate for a few gate delays. The first decision comes 85 ns after the edge at tt, 138 ns at slow_cold and 53 ns at fast_hot, the same within 0.1 ns for both polarities, and well before the next edge 5 us later. It is 6 to 16 ns later than a decision in the middle of the search, and still sooner than the 100 ns (tt) and 170 ns (slow_cold) that the cal_sar note assumes for its estimate of the first trial's stale code.

`cmp_en` falls about 7 ns after edge 6, which cal_sar uses to read bit 0, and `en` alone then ends any evaluation and starts the precharge, while the inverted `cmp_en` clears the set-reset latch. `cmp` clears 2 to 7 ns after `cmp_en` falls over the corners, so the read of bit 0 on edge 6 sees the decision, as before. If edge 6 was a rising edge, `clkg` followed `clk` up for those few ns before the gate closed, and the delay line settles back from that short pulse with the latch held in precharge.

### Staying within the supply

No node of the comparator may go more than 100 mV beyond `vdd` or `vss` at any strobe, which the bench checks on every internal node (rows `comparator_overshoot` and `comparator_undershoot`). Apart from the tail, this needed some care in the logic, because minimum gates with a fan-out of one pass their fast edges through gate-drain capacitance onto the next net, and the node inside a series stack takes the channel charge of the device that turns off last. Every logic net and every series node carries a 2 x 2 um MIM load (about 9 fF), `q` and `qb` 3 x 3, `tailon` 4 x 4, and `clkg` and `eval` 5 x 5. `eval` also has a weak pull-up, so it rises over about a nanosecond and the precharge devices return most of their channel charge to `vdd` rather than to `lp` and `ln`. The set-reset latch's series pfets are W=0.84, and an nfet keeps the node between XRSP2 and XRSP3 at `vss` while `qb` is high, where it would otherwise float at `vdd`. Longer gates made matters worse (Design failures, Logic nodes beyond the rails).

### Headroom

At slow_cold (1.62 V, `vmid` 0.81 V) the tail node sits at 206 mV half way through the integration, which leaves the current source 111 mV above its Vdsat after the switch's few millivolts, and the pair 418 mV. The switch and the current source need no more than that, because the pair's gates sit at `vmid` and the pair stays near weak inversion, so the tail node follows `vmid` minus about a threshold.

### Results

From `signoff sim signoff/mekspikefront.toml comparator_offset --corner tt,slow_cold,fast_hot --samples 0` (schematic, run folder `build/work/comparator_final`). The bench steps `out - vmid` by 0.2 mV every half period from -12 mV to +12 mV and back, one decision after each edge, and takes the trip point as the mean of the up and down crossings. It then toggles `out` by +-1 mV about that point every half period for the strobe, the delay after a rising and a falling edge, and the kick. A third run enables the comparator 4.5 ns after a rising edge starts and later after a falling one, as cal_sar does, with `out` 1 mV above the trip point, for the first decision and the clearing of `cmp`. `out` is driven through 50 kOhm with its 2 pF. The headroom figures are taken half way through the integration after a falling edge, Vds from node voltages and Vdsat from the devices' own figures. The excursions are the highest and lowest of the 58 internal nodes over the whole delay run and the whole first-decision run.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Hysteresis (mV, step 0.2 mV) | 0.00 | 0.00 | 0.00 |
| Strobe after an edge (ns) | 44.8 to 48.2 | 79.8 to 84.3 | 29.2 to 31.6 |
| Decision delay from the edge, 1 mV overdrive (ns) | 69.7 to 72.0 | 119.4 to 122.1 | 45.4 to 47.2 |
| First decision after `cmp_en`, rising / falling edge (ns) | 84.9 / 84.9 | 137.7 / 137.6 | 53.4 / 53.4 |
| `cmp` cleared after `cmp_en` falls (ns) | 3.9 | 6.8 | 2.0 |
| Kick on `out` at the decision (mV) | 0.20 | 0.24 | 0.23 |
| Largest kick on `out` over 2 us after the edge (mV) | 0.22 | 0.27 | 0.24 |
| Tail current (uA) | 2.11 | 1.38 | 3.38 |
| Tail current source Vds - Vdsat (mV) | 183 | 111 | 247 |
| Highest node above `vdd` (mV) | 65.3 | 42.0 | 65.1 |
| Lowest node below `vss` (mV) | 59.9 | 48.9 | 69.0 |
| Supply current held in reset, clock running (nA) | 0.11 | 0.09 | 0.27 |

The nominal offset, the input pair's Vds - Vdsat and the tail node are in the results tables (figures `comparator_offset.offset_mv`, `comparator_offset.pair_margin_mv` and `comparator_offset.tail_vds_mv`). In this run they read 0.00 mV of offset at all three corners (resolved only to the bench's 0.2 mV step, against -0.20 mV before), 474, 418 and 443 mV of pair margin, and 298, 206 and 398 mV on the tail node. The tail node is now the pair's common source above the switch and the current source, and it must stay well above their saturation voltage.

The same bench on the comparator as landed before this change (same stimulus, run on a copy of the project with the previous netlist, folder `build/work/landed_final2` of that copy) gives the following, so both new rows fail there.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Highest node above `vdd` (mV) | 723.5 | 597.8 | 739.8 |
| Lowest node below `vss` (mV) | 252.4 | 245.8 | 256.4 |
| Decision delay from the edge (ns) | 106.8 to 111.1 | 169.1 to 177.0 | 77.8 to 80.2 |
| First decision after `cmp_en`, rising / falling edge (ns) | 109.6 / 114.4 | 173.0 / 182.1 | 80.0 / 82.8 |
| Kick on `out` at the decision (mV) | 1.24 | 0.92 | 1.57 |
| Pair Vds - Vdsat (mV) | 1857 | 1656 | 1873 |
| Supply current held in reset, clock running (nA) | 52.2 | 51.0 | 55.7 |

Its highest node was the tail, and the pair margin above the supply came from its drains being lifted with it.

The whole channel still calibrates with this comparator. Nominal calibrate runs (`signoff sim signoff/mekspikefront.toml calibrate --corner NAME --samples 0`, preamp extracted, the other blocks as schematics, run folders `build/work/cal_tt`, `cal_slow_cold` and `cal_fast_hot`) against the same runs of the previous netlist give the following.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Trim code, before / now | 30 / 30 | 31 / 31 | 30 / 30 |
| Error before trim (mV), before / now | 9.43 / 9.43 | 5.48 / 5.48 | 15.48 / 15.48 |
| Error after trim (mV), before / now | 1.78 / 3.24 | 2.40 / 0.66 | 3.72 / 6.92 |
| Calibration time (us), before / now | 89.005 / 89.007 | 89.005 / 89.007 | 89.004 / 89.007 |

The codes and the error before trim are unchanged. The error after trim moved by -1.7 to +3.2 mV, well inside the 50 mV limit. These runs carry the sources' noise, and its realization depends on the number of devices in the netlist, so part of that move is a new noise draw rather than the comparator, and single nominal runs cannot separate the two. The model bench at tt (`signoff sim signoff/mekspikefront.toml model --corner tt --samples 0`, folder `build/work/model_tt`) runs its comparator decks with the bias cell on `vbn` and gives a decision delay of 73.0 ns, `cmp_clear_ns` 4.26 ns and 87 uVrms of comparator input noise.

Offset sigma comes from eight mismatch runs at tt (library section `tt_mm`, `.option seed=1` to `8`, one draw per device instance). These runs were made with the earlier level-clocked strobe and the earlier triode tail. The input pair, its filters and the cross-coupled pair are unchanged and keep their draws, but the tail, the precharge and the logic around them have changed, and the runs have not been repeated.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Offset (mV) | 2.4 | -1.0 | 0.4 | 1.0 | -2.0 | 0.0 | 1.4 | -0.8 |

The mean is 0.18 mV and the sigma 1.43 mV. With only eight samples, the 90% upper bound of that sigma is about 2.6 mV. The decision delay stayed between 74.7 and 76.3 ns across the samples. The input pair dominates the offset. At W=2 L=2 per unit, sigma was 2.0 mV on the same seeds, while four times the area in the cross-coupled pair moved no sample by more than 0.4 mV.
