# cal_sar: offset calibration logic

cal_sar trims the output offset of the channel once, at power-up. It searches the 6-bit code of the trim DAC by successive approximation, reading the StrongARM comparator that compares `out` with `vmid`, then releases the preamp's reset switches and holds the result while the channel records. The comparator decides once every half period, just after each clock edge, so the search takes one bit per edge and six decisions take 30 us. The module is plain synthesisable SystemVerilog (`rtl/cal_sar.sv`) with 38 flip-flops and no latch. In the benches it runs inside ngspice as a Verilator model through the XSPICE `d_cosim` code model.

## Ports

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| `clk` | in | 1 | 100 kHz clock, shared with the comparator |
| `en` | in | 1 | Asynchronous enable, high to calibrate and record, low for idle |
| `cmp` | in | 1 | Comparator decision, 1 when `out` is above `vmid`, held from one decision to the next and 0 while `cmp_en` is low |
| `rstb` | out | 1 | Preamp reset release, rises with the end of the search and starts the release; the DAC's half-step sink is on while it is low |
| `cmp_en` | out | 1 | Comparator enable, the comparator is held in reset while low |
| `trim[5:0]` | out | 6 | Trim DAC code, the DAC injects (code - 31.5) x ILSB into `fb` once `rstb` is high |
| `done` | out | 1 | Release complete, the output is valid from here on; the preamp snaps its switch gates off |

## Modes

| Mode | When | `rstb` | `cmp_en` | `trim` | `done` |
| --- | --- | --- | --- | --- | --- |
| Idle | `en` low, and until the second clock edge after it rises | 0 | 0 | 32 | 0 |
| Calibrate | from the second edge after `en` (edge 0) to edge 6 | 0 | 1 | trial code | 0 |
| Release | from edge 6 to edge 16, 50 us | 1 | 0 | result | 0 |
| Record | from edge 16 | 1 | 0 | result | 1 |

## Operation

`en` comes from outside the clock domain. It passes two synchroniser chains of two flops, one clocked on the rising and one on the falling edge, each taking its second stage from the other's first. `en` is therefore taken on the first clock edge of either polarity and confirmed on the next one, half a period later. The confirmed enable starts the search on that edge, which we call edge 0, and every later edge is counted from it regardless of polarity. Lowering `en` clears every flop at once, without a clock, and the next enable calibrates again from the start.

The comparator precharges for a short strobe after every clock edge (29 to 84 ns over the corners) and then decides, and its output latch holds the decision until the next one. The search is MSB first and keeps a bit while the comparator reports `out` above `vmid`, because more trim current lowers `out`. Each decision is made on the code that the gain stage has settled to over the half period before the edge. The decision made after edge k enters `trim` at once through logic, `trim = decided | (cmp ? bit : 0) | next`, so the code for the next decision is applied within tens of nanoseconds of the edge instead of a half period later. Edge k + 1 registers that same decision from `cmp`, which still holds it, and moves on to the next bit.

| Edge | Action |
| --- | --- |
| first edge after `en`, either polarity | first synchroniser stage set |
| edge 0 | `cmp_en` rises, `trim` shows 16 until the comparator decides bit 5 on code 32 |
| edges 1 to 5 | register the previous decision, `trim` takes the next trial bit, the comparator decides the next bit |
| edge 6 | register bit 0, `cmp_en` falls, `rstb` rises, `trim` holds the result |
| edge 16 | `done` rises |

Edge 0 comes 5 to 10 us after `en`, depending on its phase, so `done` follows `en` by 85 to 90 us, within the specification's 100 us at every phase, and the release is always exactly 50 us. The preamp's gate ramp fades the reset switches out during the release, and `done` then snaps them off, so the output is settled and valid from edge 16 on.

As an example, take `out` 17.3 mV above `vmid` at code 31.5 and 8 mV per step. During the search the DAC's half-step sink raises `out` by 4 mV, so the search sees 21.3 mV at code 31.5. The trials are 32, 48, 40, 36, 34 and 35, with decisions 1, 0, 0, 0, 1 and 0, and the result is 34. Once `rstb` turns the sink off, `out` sits 2.7 mV below `vmid`. Between edges 4 and 5 `trim` reads 33 until the comparator keeps bit 1 and then 35, the trial of bit 0.

## Residual offset

The search keeps the highest code whose `out` during the search is still above the comparator's threshold. The trim DAC carries a half-LSB sink that is on while `rstb` is low, in idle and during the search, and off from edge 6. Each comparison is therefore made half a step above the level that the same code gives afterwards, and the result leaves `out` within half a step (about 4 mV) of the threshold, centred on it, plus the comparator offset. The sink is on in idle as well, so the first decision sees code 32 with the shift already settled. Beyond the trim range (about 252 mV either way) the code ends at 0 or 63.

Noise at the decisions is partly simulated and partly calculated. The calibrate deck carries both sources' thermal noise, and in reset the preamp follows its OTA's input noise at a gain of one, which we calculate at about 0.17 mVrms at `out` at tt (14.8 nV/rtHz at the OTA's input over the gain stage's closed-loop band, times its gain of 19.95). The model bench estimates the comparator's own input noise (86, 78 and 99 uVrms at tt, slow_cold and fast_hot). Noise can only turn a decision taken while `out` lies near the threshold of that trial, so it moves the final code by one step at most.

## Timing assumptions

These hold the both-edge search together, and `flow/cal_sar.sdc` states the same numbers to the timing run.

| Assumption | Value | Where it is shown |
| --- | --- | --- |
| `cmp` holds the previous decision through the strobe after an edge | strobe 29 to 84 ns, decision 45 to 138 ns after the edge at 1 mV overdrive | `comparator_offset` |
| `cmp` settles after an edge | within 300 ns | `comparator_offset`, input delay of `cmp` |
| `trim` follows `cmp` | within 500 ns of the edge (output delay 4500 ns on both edges) | `flow` (`cmp_trim_slack_ns`) |
| `cmp` read by the register banks | hold slack at least 0 ns with `cmp` allowed to change at the edge itself | `flow` (`cmp_hold_slack_ns`) |
| `cmp` after `cmp_en` falls | cleared a few gate delays after edge 6, which reads bit 0 | `model` (`cmp_clear_ns`) |

The hold of the `cmp` read takes no credit for the strobe, so the real margin is the flow's figure plus at least the 29 ns strobe, the shortest (fast_hot), before `cmp` can change.

Right after each edge `trim` shows the stale decision for the bit under decision, and the new trial bit is already applied. Until the comparator decides, `trim` therefore differs from the settled trial by half the weight of the bit under decision (16 steps at edge 0, down to 1 step at edge 5). The gain stage and the comparator's input filter form two poles (τ1 and τ2, both about 0.5 us at tt), so the gates move by about ΔV t² / (2 τ1 τ2) by the end of the integration, t about the decision delay after the edge. For the 16-step move at edge 0 (128 mV at `out`) that is about 2.6 mV at tt (t = 100 ns) and 4 mV at slow_cold (t = 170 ns, τ1 0.72 us, τ2 0.6 us), half of it at edge 1, and a quarter step or less from edge 2 on. These are estimates from the two time constants, not simulations. Such a shift can only turn a decision whose input lies within it of the threshold, and the search then ends one code away, with `out` at most half a step plus the shift from the threshold. The move lasts only until the decision, so its remainder at the next decision, 5 us later, is below 0.5 mV.

## Clocking and reset

The search state lives in one register loaded on both edges, built from a rising-edge bank and a falling-edge bank whose XOR is the state. Each bank loads the next state XOR the other bank, so the bank of the edge that has just passed holds the change. `rstb`, `cmp_en` and `done` each change on exactly one bank bit, so they switch without glitches. Only `trim` is combinational of `cmp`.

The rising bank leaves its clear with the falling-edge synchroniser flop and the falling bank with the rising-edge one, so each bank's clear is released half a period away from its own clock edge. The bank released second reads zero on edge 1, its cleared value, which is also what the state holds at edge 0. The flow times these clears as recovery and removal at both corners, and `en` itself, which is asynchronous, keeps a 10 ns bound to the clear pins instead.

## Co-simulation model

The Verilator model is built from `rtl/cal_sar_cosim.sv`, a wrapper with one input and one output vector. ngspice's `vlnggen` script reorders the ports of the top module (inputs first, then outputs), so single vectors keep the instance line unambiguous.

| Vector bit | Signal |
| --- | --- |
| `din[0]` | `clk` |
| `din[1]` | `en` |
| `din[2]` | `cmp` |
| `dout[0]` | `rstb` |
| `dout[1]` | `cmp_en` |
| `dout[7:2]` | `trim[5:0]` |
| `dout[8]` | `done` |

In the `d_cosim` instance line a vector is listed MSB first. ngspice's Verilator shim maps list position i of a port `[msb:0]` to bit msb - i, in both directions, and its SAR ADC example (XSPICE Verilator examples, `adc`) connects `Result[5:0]` as `d5` down to `d0` in the same way. The first input in the list is therefore `cmp` and the last one `clk`, and the outputs run from `done` through `trim5` to `trim0`, then `cmp_en` and `rstb`.

A deck uses exactly these lines, with analog nets `clk`, `en`, `cmp`, `done`, `trim5` to `trim0`, `cmp_en` and `rstb`:

```
abridge_cal_in [clk en cmp] [clk_d en_d cmp_d] cal_sar_in
acal [cmp_d en_d clk_d] [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d rstb_d] cal_sar_model
abridge_cal_out [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d rstb_d]
+ [done trim5 trim4 trim3 trim2 trim1 trim0 cmp_en rstb] cal_sar_out
.model cal_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model cal_sar_model d_cosim simulation="$ROOT/build/rtl/cal_sar_cosim.so" delay=1n
.model cal_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n
```

signoff replaces `$ROOT` with the project root before it runs a deck in its own folder, so the absolute library path above works there, and ngspice keeps the case of the path. A deck run by hand needs the root written in. The library keeps its port state in static variables, so a deck holds one `cal_sar` instance.

`en` must start low. The library is built with Verilator's `--x-initial-edge`, so the low `en` at time zero counts as a falling edge and clears the logic within a few nanoseconds, as the asynchronous clear does on silicon.

## Building

```
make rtl
```

builds `build/rtl/cal_sar_cosim.so` with `ngspice vlnggen`, which runs Verilator and g++ in `build/rtl`. Verilator runs with `-Wall`, so any lint warning stops the build. `vlnggen` names its output after the first `*.v` source and exits 0 even when Verilator fails, so the Makefile renames the library and checks that it exists. `make clean` removes `build/`.

The RTL is also checked by Yosys (`yosys -p "read_slang rtl/cal_sar.sv; synth -top cal_sar"`, with no latch allowed) and by `verilator --lint-only -Wall`.

## Verification

`tests/test_cal_sar_cosim.py` builds the library with `make rtl` and runs `tests/cases/cal_sar_cosim.sp` in ngspice with the instance lines above. The deck closes the loop with ideal stand-ins, a B-source for `out = vmid + offset - (code - 31.5) x 8 mV`, 4 mV higher while `rstb` is low, and a comparator that samples the sign of `out - vmid` 1 ns after every clock edge and hands it to `cmp` after a 20 ns strobe. These belong to this test only. For offsets of both signs, including ones that end at codes 0 and 63 and ones beyond the range, and for enables at several clock phases, it checks every trial code against a reference search, `cmp_en` for 30 us from edge 0, `rstb` on edge 6, `done` on edge 16 and within 90 us of `en`, a release of 50 us, the residual within half a step, the return to idle when `en` falls, and a second calibration to the same code.

The cocotb bench and the Icarus reset test are described in the README of `tb`.
