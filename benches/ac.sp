ac: differential gain and band edges of the recording channel
.include ../spice/channel.spice
.include fixture.inc
.include recording.inc

vdd vdd 0 {vdd}
vvmid vmid_src 0 {vmid}
vsigp sigp 0 dc 0 ac 1
vsign sign 0 dc 0

.control
set num_threads=1

* operating point and tail headroom
* The operating point converges at every corner with gmin 1e-12. At slow_cold,
* where the pseudo-resistors approach 1e16 Ohm, it does not with 1e-15.
option gmin=1e-12
op
* Device probes do not reach into the extracted core, so we print the tail's
* source-drain voltage, from the node that the preamp brings out. Its vdsat, for the
* saturation margin, is read in a --schematic run.
let tail_vsd_mv = 1000 * (v(vdd) - v(xch.xpre.cs))
let out_dc_mv = 1000 * (v(out) - v(vmid))
print tail_vsd_mv out_dc_mv
set out_dc = "$&out_dc_mv"

* gain and band
ac dec 10 1e-6 1e6
let gain = db(v(out))
meas ac gain_db find gain at=1e3
meas ac peak_db max gain
let edge = peak_db - 3
set edge = "$&edge"
meas ac f_high_hz when gain=$edge fall=last
print gain_db f_high_hz

* low corner
* gmin only adds conductance across the pseudo-resistors, so each result is an
* upper bound. We take the one at the lowest gmin whose operating point agrees.
let g0 = gain[0]
if g0 > $edge
  let f_low_gmin12_hz = 1e-6
else
  meas ac f_low_gmin12_hz when gain=$edge rise=1
end
print f_low_gmin12_hz
set f_low = "$&f_low_gmin12_hz"
set f_low_gmin = "1e-12"

* supply rejection at 50 Hz and 1 kHz, differential gain over gain from vdd
meas ac gain_50_db find gain at=50
set gain_50 = "$&gain_50_db"
set gain_1k = "$&gain_db"
alter vsigp acmag = 0
alter vdd acmag = 1
ac lin 117 40 1200
meas ac supply_50_db find vdb(out) at=50
meas ac supply_1k_db find vdb(out) at=1k
let psrr_50_db = $gain_50 - supply_50_db
let psrr_1k_db = $gain_1k - supply_1k_db
print psrr_50_db psrr_1k_db
alter vdd acmag = 0
alter vsigp acmag = 1

option gmin=1e-15
op
let shift_mv = abs(1000 * (v(out) - v(vmid)) - $out_dc)
if shift_mv < 1
  ac dec 10 1e-6 1e3
  let gain = db(v(out))
  let g0 = gain[0]
  if g0 > $edge
    let f_low_gmin15_hz = 1e-6
  else
    meas ac f_low_gmin15_hz when gain=$edge rise=1
  end
  print f_low_gmin15_hz
  set f_low = "$&f_low_gmin15_hz"
  set f_low_gmin = "1e-15"
else
  echo "note: no operating point with gmin 1e-15; the low corner is the bound at gmin 1e-12"
end
let f_low_hz = $f_low
print f_low_hz
echo "note: low corner taken with gmin $f_low_gmin; a result of 1e-6 means below the sweep"
.endc
.end
