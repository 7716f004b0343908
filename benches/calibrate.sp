calibrate: power-up, offset search and release of the whole channel
.include ../spice/channel.spice
.include fixture.inc
.include logic.inc

* supply ramp, then en once the bias has had 60 us, clear of a clock edge
.param ramp = 10u
.param en_at = {ramp + 61u}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vvmid vmid_src 0 pwl(0 0 {ramp} {vmid})

* source thermal noise
* The kit's devices are silent in transient, so the noise that the release freezes
* onto the islands comes from the two 20 kOhm source models alone. Each carries a
* seeded Gaussian step of sqrt(2kTR/step), a density of 4kTR up to 1/(2 step), from
* a few microseconds before the release until noise_end. During the search the preamp
* is in reset and its islands are held by the switches, and after done they are
* frozen, so the noise is left out there to save the run's forced steps. The input
* pads band-limit it at 1.6 MHz, well below the 10 MHz that the 50 ns step reaches.
* A .param cannot read the temperature, so the B-sources scale unit steps by it.
.param noise_step = 50n
.param noise_at = {en_at + 32u}
vunitp unitp 0 dc 0 trrandom(2 {noise_step} {noise_at} 1 0)
vunitn unitn 0 dc 0 trrandom(2 {noise_step} {noise_at} 1 0)
bsigp sigp 0 v = sqrt(2 * 1.380649e-23 * (temper + 273.15) * {rsrc} / {noise_step}) * v(unitp)
bsign sign 0 v = sqrt(2 * 1.380649e-23 * (temper + 273.15) * {rsrc} / {noise_step}) * v(unitn)

* noise end and window of the trimmed error
* The logic raises done 89 us after en, and the snap takes the switch gate to within
* 10 mV of vdd in 0.2 us at every corner, so the noise stops 3 us after done. Once the
* noise has stopped, out settles with the channel's upper corner (a time constant of
* 11 to 14 us). In nominal runs of the extracted core at the three corners it stayed
* within 0.051 mV of its value at done + 190 us from done + 80 us on, and moved by at
* most 0.025 mV in the next 10 us, one clock period, which is the window. The run ends
* with the window.
* --at noise_end=1 --at window_delay=0 --at window_length=190u gives the earlier
* figure: noise to the end and the mean over the 190 us after done.
.param done_by = {en_at + 90u}
.param noise_end = {en_at + 92u}
.param window_delay = 80u
.param window_length = 10u
.csparam noise_end = {noise_end}
.csparam noise_at = {noise_at}
.csparam window_delay = {window_delay}
.csparam window_length = {window_length}
.csparam tran_end = {done_by + window_delay + window_length}

* feedback switch replica
* Both fingers of the feedback switch, gate on a copy of swg and source on a copy of
* pre, with 1 mV across them, so that 1 mV over the current is the switch's resistance
* as the ramp leaves it. It draws its own mismatch, not the switch's.
bswg_copy swg_copy 0 v = v(xch.xpre.swg)
bpre_copy pre_copy 0 v = v(xch.pre)
bprobe probe_src 0 v = v(xch.pre) - 1m
vprobe probe_src probe_d 0
xprobe_a probe_d swg_copy pre_copy pre_copy sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.45 as=0.9 pd=2.86 ps=5.72
xprobe_b probe_d swg_copy pre_copy pre_copy sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.45 as=0.9 pd=2.86 ps=5.72

* half step of the DAC's search shift at out
* 0.515 of the trim step at out that the model bench measures, 4.10, 3.65 and 4.80 mV
* at tt, slow_cold and fast_hot, picked here by the corner's supply.
.csparam half_step_mv = {vdd < 1.7 ? 3.65 : (vdd > 1.9 ? 4.80 : 4.10)}

.control
set num_threads=1
* vntol 1e-5 lies far below reltol times any working node voltage. It only relaxes the
* nodes near zero during the supply ramp, which otherwise takes ten times as long.
option gmin=1e-15 vntol=1e-5
save v(vdd) v(out) v(vmid) v(xch.pre) v(en) v(done) v(rstb) v(xch.xpre.swg) v(sigp) i(vprobe) v(cmp_en)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* noise off at noise_end
* A trrandom source forces a time point every step for as long as it runs, even with
* its output multiplied by zero. So the run halts at noise_end, the unit sources turn
* into a PWL at zero, and it resumes without the forced steps.
let noise_off = tran_end
if noise_end < tran_end
  stop when time > $&noise_end
end
tran 1u $&tran_end
if noise_end < tran_end
  let noise_off = time[length(time) - 1]
  alter @vunitp[pwl] = [ 0 0 1 0 ]
  alter @vunitn[pwl] = [ 0 0 1 0 ]
  delete all
  resume
end
let run_end = time[length(time) - 1]
let supply = vecmax(v(vdd))
let half = supply / 2
let error = 1000 * (v(out) - v(vmid))

* error before trim, idle at code 32
meas tran t_en when v(en)=$&half rise=1
let before_at = t_en - 1u
meas tran before_mv find error at=$&before_at
let error_before_mv = abs(before_mv)
print error_before_mv

* calibration time, to the end of the release
meas tran t_done when v(done)=$&half rise=1
meas tran t_release when v(rstb)=$&half rise=1
let cal_time_us = 1e6 * (t_done - t_en)
let release_us = 1e6 * (t_done - t_release)
print cal_time_us release_us

* switch gate and resistance just before done snaps it
let gate_at = t_done - 20n
meas tran release_gate_v find v(xch.xpre.swg) at=$&gate_at
meas tran probe_a find i(vprobe) at=$&gate_at
let switch_mohm = 1e-3 / abs(probe_a) / 1e6
print release_gate_v switch_mohm

* search residue
* rstb turns off the DAC's half-step sink at the same edge that starts the release, so
* out never shows the final code without the shift while the preamp is still in reset.
* Just before rstb it shows the final code with the shift, which is half a step high.
let shifted_at = t_release - 20n
meas tran shifted_residue_mv find error at=$&shifted_at
let search_residue_mv = shifted_residue_mv - half_step_mv
print search_residue_mv

* error after trim, the mean over the window
* done must rise while the noise still runs, or the islands would freeze none of it.
if t_done > noise_off
  echo "calibrate: done rose at $&t_done s, after the noise stopped at $&noise_off s"
  quit 1
end
let window_from = t_done + window_delay
let to = window_from + window_length
if to > run_end
  echo "calibrate: the window ends at $&to s, after the run's end at $&run_end s"
  quit 1
end
let magnitude = abs(error)
meas tran mean_after_mv avg error from=$&window_from to=$&to
meas tran error_peak_mv max magnitude from=$&window_from to=$&to
let error_after_mv = abs(mean_after_mv)
print error_after_mv mean_after_mv error_peak_mv

* final code
meas tran b5 find v(trim5) at=$&to
meas tran b4 find v(trim4) at=$&to
meas tran b3 find v(trim3) at=$&to
meas tran b2 find v(trim2) at=$&to
meas tran b1 find v(trim1) at=$&to
meas tran b0 find v(trim0) at=$&to
let trim_code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
print trim_code

* applied noise, as a check of its level
let noise_to = noise_off
if noise_to > to
  let noise_to = to
end
meas tran noise_rms rms v(sigp) from=$&noise_at to=$&noise_to
let noise_rms_uv = 1e6 * noise_rms
print noise_rms_uv
.endc
.end
