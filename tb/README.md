# Logic benches of cal_sar

The calibration logic is checked in Icarus Verilog by two benches, which `python3 tb/run.py` runs one after the other (bench `logic` of the sign-off configuration). The cocotb bench closes the loop around the model's trim search at tt, slow_cold and fast_hot, and the reset test starts the module from unknown inputs.

## cocotb bench

The bench drives `clk` at 100 kHz and raises `en` at random phases of the clock, at least 3 ns from any edge. A comparator process stands in for the StrongARM. While `cmp_en` is high it sets `cmp` 1 ns after every clock edge to the model's decision for the case's offset and the trim code held before that edge, which is the code the gain stage has settled to. It clears `cmp` after the corner's `cmp_clear_ns` once `cmp_en` falls. The model parameters are read from `model/params`, and the bench fails when a corner's file or any parameter it reads is missing. The stand-in has no noise, because the bench checks the logic against the model's search, which is deterministic. The comparator's input noise (86, 78 and 99 uVrms at tt, slow_cold and fast_hot, estimated by the model bench) can only turn a decision taken within a few hundred uV of a trial's threshold. The transistor-level calibrate bench carries the sources' noise as seeded random sources, and the datasheet adds the devices' share by calculation.

Every output change is logged and compared with the changes that the timing table of the cal_sar notes gives for the recorded clock edges, so a change one edge early or late, or a glitch, is a failed check. Within one time step only the last value counts, because the simulator may pass through intermediate values of `trim` while it settles the logic of a single edge.

| Check | Rule |
| --- | --- |
| Timing | `cmp_en` rises on the second clock edge after `en` (edge 0); on each of edges 0 to 5 `trim` shows the next trial bit with the stale decision and then, 1 ns later, the new one; `cmp_en` falls and `rstb` rises on edge 6, and `done` rises on edge 16 |
| Search | `cmp_en` high for 30 us, six decisions |
| Release | at least 50 us from `rstb` to `done` |
| Enable to done | 85 to 90 us |
| Final code | equal to the model's search, which compares `out` half a step higher than it is afterwards |
| Residue | within half a trim step of the comparator threshold, or the code is 0 or 63 for an offset beyond the trim range |
| Idle return | `rstb` 0, `cmp_en` 0, `trim` 32 and `done` 0 in the time step `en` falls, with no change until `en` rises again |

| Cases at each corner | Count |
| --- | --- |
| `en` 3 ns after and before each clock edge | 4 |
| Offsets 0, +-31.5 steps and +-300 mV | 5 |
| Random offsets within +-1.05 x 32 steps | 12 |
| `en` lowered during the search, then a new search with the same offset | 4 + 4 |
| `en` lowered during the release (design review case V3), then a new search | 4 + 4 |
| `en` pulse shorter than a clock period, then 12 periods with `en` low | 6 |

The random numbers are seeded by the corner name, so every run repeats the same cases.

## Reset test

The reset test starts with `clk`, `en` and `cmp` unknown. `en` is driven low while `clk` and `cmp` are still unknown, the clock starts 20 us later, and two searches follow with an `en` drop between them. Its comparator decides after every edge on the code held 200 ns earlier and drives `cmp` to 0 a few nanoseconds after `cmp_en` falls, as the comparator's latch does. `trim` shows that 0 from edge 0 until the first decision. From the moment `en` falls, the outputs are sampled every 50 ns and at every change, and each unknown (X or Z) bit counts towards `unknown_outputs`.

## Output

| Line | Meaning | Limit |
| --- | --- | --- |
| `checks` | checks that ran in both benches | |
| `failures` | failed checks | 0 (row logic_bench) |
| `unknown_outputs` | unknown output bits after reset | 0 (row logic_reset) |

Each failed check is also printed on a line starting with `FAIL`. When a simulator cannot run, crashes or times out, or when a result cannot be read, the script exits non-zero without the figures. Simulation outputs go to `$SIGNOFF_DIR`, or to `build/logic` when it is unset.

## Planted fault

`tests/faults/release_tap_one_bit_short.patch` taps only bit 3 of the release counter for `done`, so `done` rises at count 8, one half period early, after a release of 45 us. The search is unchanged and the RTL still passes lint, but the cocotb bench reports 261 failed checks (RTL simulation with the model's parameters of `model/params`).
