cmrr: differential against common-mode gain at 50 Hz and 1 kHz
.include ../spice/channel.spice
.include fixture.inc
.include recording.inc

vdd vdd 0 {vdd}
vvmid vmid_src 0 {vmid}
vsigp sigp 0 dc 0 ac 1
vsign sign 0 dc 0 ac 0

.control
set num_threads=1

* operating point with the islands at vmid
* With the switches off the islands hang on 1e14 Ohm or more, and Newton can fail at one
* gmin and not at the next. ngspice then falls back to a transient, which stops with
* the islands far from vmid and out railed (one mismatch sample at tt gave 0.27 V and a
* differential gain of 2e-4 at gmin 1e-12). We take the first gmin whose solution holds
* both islands within 50 mV of vmid, and stop if none does.
set chosen = 0
foreach trial 1e-12 1e-13 1e-11
  if $chosen = 0
    reset
    option gmin=$trial
    op
    let island_mv = 1e3 * max(abs(v(xch.xpre.xp) - v(vmid)), abs(v(xch.xpre.xn) - v(vmid)))
    if island_mv < 50
      set chosen = $trial
    else
      echo "note: gmin $trial leaves an island $&island_mv mV from vmid"
    end
  end
end
if $chosen = 0
  echo "cmrr: no operating point holds the islands within 50 mV of vmid"
  quit 1
end
echo "note: operating point at gmin $chosen"
reset
option gmin=$chosen

ac lin 117 40 1200
meas ac differential_50 find vm(out) at=50
meas ac differential_1k find vm(out) at=1k
set differential_50 = "$&differential_50"
set differential_1k = "$&differential_1k"

* reset, so that the second operating point takes the same path as the first. Started
* from the first one's solution, one mismatch sample settled on a railed output there
* and gave 160 dB.
reset
option gmin=$chosen
alter vsign acmag = 1
ac lin 117 40 1200
meas ac common_50 find vm(out) at=50
meas ac common_1k find vm(out) at=1k

let cmrr_db = 20 * log10($differential_50 / common_50)
let cmrr_1k_db = 20 * log10($differential_1k / common_1k)
print cmrr_db cmrr_1k_db
.endc
.end
