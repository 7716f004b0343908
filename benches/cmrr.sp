cmrr: differential against common-mode gain at 50 Hz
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

ac lin 1 50 50
let differential = mag(v(out))

* reset, so that the second operating point takes the same path as the first. Started
* from the first one's solution, one mismatch sample settled on a railed output there
* and gave 160 dB.
reset
alter vsign acmag = 1
ac lin 1 50 50
let common = mag(v(out))

let cmrr_db = 20 * log10(ac1.differential / common)
print cmrr_db
.endc
.end
