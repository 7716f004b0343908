# Bias and comparator

The bias cell is a beta multiplier that sets a reference current Iref of about 1 uA with a res_high_po resistor, plus a start-up latch that carries no current once the reference runs. The comparator is a StrongARM latch that compares `out` with `vmid` after every clock edge and holds its decision in a set-reset latch until the next one. It draws current only while it decides.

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
| `cmp_en` | Enable, the comparator is held in reset and `cmp` at 0 while low |
| `cmp` | Decision, 1 when `out` > `vmid`, held until the next decision |

The comparator decides once after every clock edge, rising or falling, which lets cal_sar take one bit per half period. `clk` runs through a delay line of four slow inverters (L = 2, each loading a 5 x 5 um MIM capacitor) and two squaring inverters, and an XNOR of `clk` and its delayed copy is low for the line's delay after every edge. The latch precharges while that strobe is low or `cmp_en` is low, with `lp`, `ln`, `xp`, `xn` and the tail node all at `vdd`, and evaluates otherwise, so it precharges for 36 to 41 ns after each edge at tt (24 to 72 ns over the corners) and then decides. When `cmp_en` rises between edges, as it never does in the channel, the latch evaluates at once. The input pair is nfet_01v8, four W=4 L=2 units a side. The tail is a single W=0.42 L=16 device with its gate driven to `vdd`, so it works in triode as a current-limiting resistor, about 2 uA, and the pair stays close to weak inversion while it integrates.

Each input reaches its gate through 500 kOhm of res_high_po and a 1 pF MIM capacitor to `vss`, the same on both sides. The pair draws its channel charge from the 1 pF, as a common-mode step on both gates, and `out` sees that charge only through 500 kOhm. This matters because `vmid` is stiff (100 Ohm in the channel fixture) while `out` is not. The gain stage drives `out` with about 50 kOhm from 0.4 to 6 MHz, so without the filters the charge lands on the 2 pF alone, and the decision was made with a kick of about 2 mV on `out` only. The filters add a 0.5 us pole (about 0.6 us at slow_cold). Together with the gain stage's 0.72 us at slow_cold, a 32-code step should leave roughly 1 mV at the decision 5 us later (an estimate from the two time constants, not a simulation).

`lp` and `ln` each drive one inverter and nothing else. With the set-reset latch directly on them, the input capacitance of its gates changed with the stored state and the trip point followed the previous decision by more than 1 mV. The inverter outputs set and reset a NOR latch, whose reset input also takes the inverted `cmp_en`. Once `lp` and `ln` have parted, an XOR of the inverter outputs turns the tail off. Left on, the tail drains the input pair into full inversion, and with the gain stage driving `out` that charge came back at the next precharge as an 18 mV kick.

`cmp` changes 78 to 177 ns after an edge over the corners at 1 mV overdrive and then holds through the next strobe, when the precharge leaves both latch inputs idle. cal_sar registers `cmp` on the edge that starts the next strobe, so that read has the strobe and the integration as hold margin. When `cmp_en` falls, `cmp` clears a few gate delays later. cal_sar reads bit 0 on the same edge that lowers `cmp_en`, so that read relies on this delay. The logic runs at L = 0.3, because at L = 0.15 its leakage alone made the reset current 160 nA at fast_hot.

### Results

From `signoff sim signoff/mekspikefront.toml comparator_offset --corner NAME` (schematic). The bench steps `out - vmid` by 0.2 mV every half period from -12 mV to +12 mV and back, one decision after each edge, and takes the trip point as the mean of the up and down crossings. It then toggles `out` by +-1 mV about that point every half period for the strobe, the delay after a rising and a falling edge, and the kick. `out` is driven through 50 kOhm with its 2 pF. The headroom figures are taken half way through the integration after a falling edge, Vds from node voltages and Vdsat from the devices' own figures.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Hysteresis (mV, step 0.2 mV) | 0.00 | 0.00 | 0.00 |
| Strobe after an edge (ns) | 36.1 to 41.0 | 63.0 to 72.1 | 24.2 to 27.0 |
| Decision delay from the edge, 1 mV overdrive (ns) | 106.9 to 111.1 | 169.1 to 177.0 | 77.8 to 80.2 |
| Kick on `out` at the decision (mV) | 1.24 | 0.92 | 1.57 |
| Largest kick on `out` over the half period (mV) | 1.52 | 1.42 | 1.73 |
| Tail Vds - Vdsat (mV) | -732 | -633 | -843 |
| Supply current held in reset, clock running (nA) | 52 | 51 | 56 |

The nominal offset, the input pair's Vds - Vdsat and the tail node are in the results tables (figures `comparator_offset.offset_mv`, `comparator_offset.pair_margin_mv` and `comparator_offset.tail_vds_mv`). The offset is resolved only to the bench's 0.2 mV step. The tail's Vdsat is that of a device with its gate at `vdd`, so its negative margin says it is in triode, as intended, and the figure that matters is the tail node itself, which must stay well above zero for the pair to conduct. The pair's drains start each evaluation at `vdd`, pushed up to about 0.3 V above it as the strobe ends, so the pair is far into saturation while it integrates. The reset current is now mostly the delay line's switching with the clock running (about 94 nW at 1.8 V), against 0.9 nA with the previous level-clocked strobe.

Offset sigma comes from eight mismatch runs at tt (library section `tt_mm`, `.option seed=1` to `8`, one draw per device instance). These runs were made with the earlier level-clocked strobe, which decided once per period on the falling edge; the input pair, its filters and the latch are unchanged, and the runs have not been repeated with the edge strobe.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Offset (mV) | 2.4 | -1.0 | 0.4 | 1.0 | -2.0 | 0.0 | 1.4 | -0.8 |

The mean is 0.18 mV and the sigma 1.43 mV. With only eight samples, the 90% upper bound of that sigma is about 2.6 mV. The decision delay stayed between 74.7 and 76.3 ns across the samples. The input pair dominates the offset. At W=2 L=2 per unit, sigma was 2.0 mV on the same seeds, while four times the area in the cross-coupled pair moved no sample by more than 0.4 mV.
