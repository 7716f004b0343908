# cal_sar: offset calibration logic

cal_sar trims the output offset of the channel once, at power-up. It searches the 6-bit code of the trim DAC by successive approximation, reading the StrongARM comparator that compares `out` with `vmid`, then releases the preamp's reset switches and holds the result while the channel records. The module is plain synthesisable SystemVerilog (`rtl/cal_sar.sv`) with 19 flip-flops and no latch. In the benches it runs inside ngspice as a Verilator model through the XSPICE `d_cosim` code model.

## Ports

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| `clk` | in | 1 | 100 kHz clock, shared with the comparator |
| `en` | in | 1 | Asynchronous enable, high to calibrate and record, low for idle |
| `cmp` | in | 1 | Comparator decision, 1 when `out` is above `vmid` |
| `rstb` | out | 1 | Preamp reset release, rises with the last decision and starts the slow release |
| `cmp_en` | out | 1 | Comparator enable, the comparator is held in reset while low |
| `trim[5:0]` | out | 6 | Trim DAC code, the DAC injects (code - 31.5) x ILSB into `fb` |
| `done` | out | 1 | Release complete, the output is valid from here on; the preamp snaps its switch gates off |

## Modes

| Mode | When | `rstb` | `cmp_en` | `trim` | `done` |
| --- | --- | --- | --- | --- | --- |
| Idle | `en` low, and the two clock edges of synchronisation after it rises | 0 | 0 | 32 | 0 |
| Calibrate | from the second edge after `en` to the sixth decision | 0 | 1 | trial code | 0 |
| Release | 25 us from the sixth decision | 1 | 0 | result | 0 |
| Record | from the falling edge that ends the release | 1 | 0 | result | 1 |

## Operation

`en` comes from outside the clock domain. It passes two synchroniser chains of two flops, one clocked on the rising and one on the falling edge, each taking its second stage from the other's first. `en` is therefore taken on the first clock edge of either polarity and confirmed on the next one, half a period later, which is ample settling time at 100 kHz. The confirmed enable (`rst_n` inside the module) is the reset of the search logic. Lowering `en` clears every flop at once, without a clock, and the next enable calibrates again from the start.

The search is MSB first. `cmp_en` rises with `rst_n`, so the comparator decides on code 32, the idle code, at the next falling edge, or at once if `rst_n` came on a falling edge. Each rising edge reads `cmp` and applies the next trial code, and the comparator decides on the falling edge that follows, which gives the gain stage and the comparator's input filter half a period (5 us) to settle. A bit is kept when `cmp` is 1, because more trim current lowers `out`, and is cleared otherwise.

The sixth read lowers `cmp_en` and raises `rstb`. The preamp's gate ramp then fades the reset switches out, and a two-bit counter and one falling-edge flop raise `done` 25 us later. The preamp takes `done` to snap the switch gates to `vdd`, so the output is settled and valid from that edge on.

| Edge after `en` | Action |
| --- | --- |
| first edge, either polarity | first synchroniser stage set |
| next edge | `rst_n` and `cmp_en` rise, trial 32 |
| rising edges 1 to 5 after that | decide bits 5 to 1, apply the trial with the next lower bit set |
| rising edge 6 | decide bit 0, `cmp_en` falls, `rstb` rises |
| falling edge 2.5 periods later | `done` rises |

From `en` to `done` this takes between 85 and 95 us at 100 kHz, depending on the phase of `en`. The worst case is `en` just after a rising edge, where `rst_n` comes on the next rising edge 10 us later and the first read another period after that. In the calibrate deck `en` rises 1 us after a falling edge and `done` follows 89 us later.

As an example, with `out` 17.3 mV above `vmid` at code 31.5 and 8 mV per step, the trials are 32, 48, 40, 36, 34 and 33, and the result is 33, which leaves `out` 5.3 mV above `vmid`.

## Residual offset

The search ends on the highest code that still leaves `out` above `vmid`. The residual at `out` after trim is therefore between zero and one step (about 8 mV) above `vmid`, half a step on average, plus the comparator offset. It is not centred within half a step, because a one-bit decision at whole codes cannot tell which of the two codes around the crossing is nearer. Centring would need the comparison during calibration shifted by half a step, for example half an LSB of extra DAC current while `cmp_en` is high, and no such shift is in the design. Beyond the trim range (about 252 mV either way) the code ends at 0 or 63.

Noise at the decisions is partly simulated and partly calculated. The calibrate deck
carries both sources' thermal noise through the search. In reset the preamp follows its
OTA's input noise at a gain of one, and we calculate about 0.17 mVrms of it at `out` at
tt: 14.8 nV/rtHz at the OTA's input (the OTA's share of the density that `preamp_noise`
prints at 10 kHz, taken back through the input divider of 1.22) over the gain stage's
closed-loop band of about 220 kHz (`stab_gain`), times the gain stage's 19.3. The gain
stage's and the comparator's own noise are not calculated yet. They come with the
model's block benches, which estimate the comparator's input-referred noise from
`.noise`. Whatever their size, noise can only turn a decision taken while `out` lies
near the threshold of that trial, so it moves the final code by one step (8 mV at
`out`) at most.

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

`en` must start low. The library is built with Verilator's `--x-initial-edge`, so the low `en` at time zero counts as a falling edge and clears the logic within a few nanoseconds, as the asynchronous clear does on silicon. Without it the outputs would stay at zero (code 0) until the first rising clock edge.

## Building

```
make rtl
```

builds `build/rtl/cal_sar_cosim.so` with `ngspice vlnggen`, which runs Verilator and g++ in `build/rtl`. Verilator runs with `-Wall`, so any lint warning stops the build. `vlnggen` names its output after the first `*.v` source and exits 0 even when Verilator fails, so the Makefile renames the library and checks that it exists. `make clean` removes `build/`.

The RTL is also checked by Yosys (`yosys -p "read_slang rtl/cal_sar.sv; synth -top cal_sar"`, with no latch allowed) and by `verilator --lint-only -Wall`.

## Verification

`tests/test_cal_sar_cosim.py` builds the library with `make rtl` and runs `tests/cases/cal_sar_cosim.sp` in ngspice with the instance lines above. The deck closes the loop with ideal stand-ins, a B-source for `out = vmid + offset - (code - 31.5) x 8 mV` and a latch comparator that decides while `clk` is low and `cmp_en` is high, which belong to this test only. For offsets of both signs, including ones that end at codes 0 and 63 and ones beyond the range, and for enables at several clock phases, it checks every trial code against a reference search, `cmp_en` and `rstb` on the edges of the timing table above, `done` on its falling edge and within 95 us of `en`, the residual, the return to idle when `en` falls, and a second calibration to the same code.
