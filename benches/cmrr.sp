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
option gmin=1e-12

ac lin 117 40 1200
meas ac differential_50 find vm(out) at=50
meas ac differential_1k find vm(out) at=1k
set differential_50 = "$&differential_50"
set differential_1k = "$&differential_1k"

* reset, so that the second operating point takes the same path as the first. Started
* from the first one's solution, one mismatch sample settled on a railed output there
* and gave 160 dB.
reset
alter vsign acmag = 1
ac lin 117 40 1200
meas ac common_50 find vm(out) at=50
meas ac common_1k find vm(out) at=1k

let cmrr_db = 20 * log10($differential_50 / common_50)
let cmrr_1k_db = 20 * log10($differential_1k / common_1k)
print cmrr_db cmrr_1k_db
.endc
.end
