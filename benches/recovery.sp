recovery: out after a large differential burst while recording
.include ../spice/channel.spice
.include fixture.inc
.include recording.inc

vdd vdd 0 {vdd}
vvmid vmid_src 0 {vmid}

* 5 mVpp differential burst, one period of 1 kHz from 1 ms
.param burst = 1
* The burst is a PWL of 40 segments, whose corners are breakpoints, so the solver
* steps at most 25 us through it and freely once it is over.
vsigp sigp 0 pwl(
+ 0 0 1000u 0 1025u {burst*195.5u} 1050u {burst*386.3u} 1075u {burst*567.5u} 1100u {burst*734.7u} 1125u {burst*883.9u}
+ 1150u {burst*1011.3u} 1175u {burst*1113.8u} 1200u {burst*1188.8u} 1225u {burst*1234.6u} 1250u {burst*1250.0u} 1275u {burst*1234.6u} 1300u {burst*1188.8u}
+ 1325u {burst*1113.8u} 1350u {burst*1011.3u} 1375u {burst*883.9u} 1400u {burst*734.7u} 1425u {burst*567.5u} 1450u {burst*386.3u} 1475u {burst*195.5u}
+ 1500u 0 1525u {burst*-195.5u} 1550u {burst*-386.3u} 1575u {burst*-567.5u} 1600u {burst*-734.7u} 1625u {burst*-883.9u} 1650u {burst*-1011.3u}
+ 1675u {burst*-1113.8u} 1700u {burst*-1188.8u} 1725u {burst*-1234.6u} 1750u {burst*-1250.0u} 1775u {burst*-1234.6u} 1800u {burst*-1188.8u} 1825u {burst*-1113.8u}
+ 1850u {burst*-1011.3u} 1875u {burst*-883.9u} 1900u {burst*-734.7u} 1925u {burst*-567.5u} 1950u {burst*-386.3u} 1975u {burst*-195.5u} 2000u 0)
vsign sign 0 pwl(
+ 0 0 1000u 0 1025u {burst*-195.5u} 1050u {burst*-386.3u} 1075u {burst*-567.5u} 1100u {burst*-734.7u} 1125u {burst*-883.9u}
+ 1150u {burst*-1011.3u} 1175u {burst*-1113.8u} 1200u {burst*-1188.8u} 1225u {burst*-1234.6u} 1250u {burst*-1250.0u} 1275u {burst*-1234.6u} 1300u {burst*-1188.8u}
+ 1325u {burst*-1113.8u} 1350u {burst*-1011.3u} 1375u {burst*-883.9u} 1400u {burst*-734.7u} 1425u {burst*-567.5u} 1450u {burst*-386.3u} 1475u {burst*-195.5u}
+ 1500u 0 1525u {burst*195.5u} 1550u {burst*386.3u} 1575u {burst*567.5u} 1600u {burst*734.7u} 1625u {burst*883.9u} 1650u {burst*1011.3u}
+ 1675u {burst*1113.8u} 1700u {burst*1188.8u} 1725u {burst*1234.6u} 1750u {burst*1250.0u} 1775u {burst*1234.6u} 1800u {burst*1188.8u} 1825u {burst*1113.8u}
+ 1850u {burst*1011.3u} 1875u {burst*883.9u} 1900u {burst*734.7u} 1925u {burst*567.5u} 1950u {burst*386.3u} 1975u {burst*195.5u} 2000u 0)

.control
set num_threads=1

* The islands' conductance is near 1e-15 S at tt, and gmin sits across each
* pseudo-resistor junction, so both the operating point and the transient run with
* gmin 1e-18. The same run without the burst shows the drift that is the solver's
* own (2 mV over the second at slow_cold), which the shifts take out and which must
* stay within 5 mV.
option gmin=1e-18
save v(out) v(vmid) v(xch.pre)
compose case_burst values 1 0
compose case_30 values 0 0
compose case_1s values 0 0
compose case_before values 0 0
let index = 0
while index < 2
  let level = case_burst[index]
  set level_text = "$&level"
  alterparam burst = $level_text
  reset
  tran 1m 1.002 0 5m

  * Each result starts on a marker, because a failed meas keeps the old value.
  let out_before = 1e9
  let vmid_level = 1e9
  let out_30 = 1e9
  let out_1s = 1e9
  let pre_peak = 1e9
  let pre_dip = -1e9
  meas tran out_before find v(out) at=0.9m
  meas tran vmid_level find v(vmid) at=0.9m
  meas tran out_30 find v(out) at=32m
  meas tran out_1s find v(out) at=1.002
  meas tran pre_peak max v(xch.pre) from=1m to=2m
  meas tran pre_dip min v(xch.pre) from=1m to=2m
  let missing = (out_before gt 1e8) + (vmid_level gt 1e8) + (out_30 gt 1e8) + (out_1s gt 1e8)
  let missing = missing + (pre_peak gt 1e8) + (pre_dip lt -1e8)
  if missing > 0
    echo "recovery: a measurement of out or pre was not taken with burst $level_text"
    quit 1
  end
  let before_value = 1000 * (out_before - vmid_level)
  let value_30 = 1000 * (out_30 - vmid_level)
  let value_1s = 1000 * (out_1s - vmid_level)
  let swing = 1000 * (pre_peak - pre_dip)
  echo "case burst $level_text: out $&before_value mV before, $&value_30 mV at 30 ms, $&value_1s mV at 1 s after; pre swings $&swing mV"
  set before_text = "$&before_value"
  set text_30 = "$&value_30"
  set text_1s = "$&value_1s"
  set swing_text = "$&swing"
  setplot const
  let case_before[index] = $before_text
  let case_30[index] = $text_30
  let case_1s[index] = $text_1s
  if index = 0
    let pre_swing_mv = $swing_text
  end
  destroy all
  let index = index + 1
end

* figures
* out_30ms_mv and out_1s_mv are out - vmid with the burst, the shifts are their
* difference from the run without it.
let before_mv = case_before[0]
let out_30ms_mv = case_30[0]
let out_1s_mv = case_1s[0]
let shift_30ms_mv = case_30[0] - case_30[1]
let shift_1s_mv = case_1s[0] - case_1s[1]
let quiet_drift_mv = case_1s[1] - case_before[1]
print before_mv pre_swing_mv out_30ms_mv out_1s_mv shift_30ms_mv shift_1s_mv quiet_drift_mv
if abs(quiet_drift_mv) > 5
  echo "recovery: out drifts by $&quiet_drift_mv mV without the burst, so the operating point has not settled"
  quit 1
end
.endc
.end
