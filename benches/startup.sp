mekspikefront bias start-up from all nodes at zero
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/gain_stage.spice
.include ../spice/trim_dac.spice
.include ../spice/comparator.spice

.param vdd=1.8
.param tdelay=1u tramp=10u

* supply ramp, with the bias on its own meter
vsup vdd 0 pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
vblock vdd vdd_bias 0

xbias vdd_bias 0 vbn vbp bias

* the channel's blocks as the load, idle at code 32
* Their gate capacitance and local bias diodes hang on vbn and vbp and slow the start.
vmid_src vmid 0 pwl(0 0 {tdelay} 0 {tdelay+tramp} {vmid})
vpr vpr 0 0.85
xpre vdd 0 0 0 vmid vpr 0 0 vbn vbp pre pre preamp
xgain vdd 0 pre vmid fb vbn vbp out gain_stage
xdac vdd 0 vdd 0 0 0 0 0 vdd vbn vbp fb trim_dac
xcmp vdd 0 out vmid 0 0 vbn vbp cmp comparator
cload out 0 2p

* one mirror unit on each output
vprobe_n vdd probe_n 0
XPN probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_p probe_p 0 0
XPP probe_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* uic starts every node at zero, with no operating point
tran 20n 200u 0 20n uic

* end of the ramp, and final values over the last 20 us
meas tran vdd_final find v(vdd) at=200u
let vdd_top = 0.9999 * vdd_final
meas tran ramp_end when v(vdd)=$&vdd_top rise=1
meas tran in_final avg i(vprobe_n) from=180u to=200u
meas tran ip_final avg i(vprobe_p) from=180u to=200u
meas tran ibias_final avg i(vblock) from=180u to=200u

* The band test runs on the relative error, so one level catches an overshoot as well
* as an approach from below. A current that never starts leaves no crossing and fails.
let error_n = abs(i(vprobe_n) / in_final - 1)
let error_p = abs(i(vprobe_p) / ip_final - 1)
meas tran enter_n when error_n=0.05 cross=last
meas tran enter_p when error_p=0.05 cross=last

let enter = enter_n
if enter_p > enter_n
  let enter = enter_p
end
let settle_us = (enter - ramp_end) * 1e6
if settle_us < 0
  let settle_us = 0
end

* A reference stuck at zero has no final value to settle to. It is reported as
* never settled, the whole window after the ramp.
if in_final < 0.2u or ip_final < 0.2u
  echo bias current below 0.2 uA at the end of the run
  let settle_us = (200u - ramp_end) * 1e6
end

let iref_n_ua = in_final * 1e6
let iref_p_ua = ip_final * 1e6
let ibias_ua = ibias_final * 1e6
print settle_us iref_n_ua iref_p_ua ibias_ua
.endc

.end
