record: calibrated channel amplifying a 1 kHz sine
.include ../spice/channel.spice
.include fixture.inc
.include logic.inc

.param ramp = 10u
.param en_at = {ramp + 61u}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vvmid vmid_src 0 pwl(0 0 {ramp} {vmid})
vsigp sigp 0 dc 0 sin(0 100u 1k)
vsign sign 0 dc 0

.control
set num_threads=1
* vntol 1e-5 lies far below reltol times any working node voltage. It only relaxes the
* nodes near zero during the supply ramp, which otherwise takes ten times as long.
option gmin=1e-15 vntol=1e-5
save v(vdd) v(vmid) v(inp) v(inn) v(out) v(done) i(vdd)

* recording window
* done rises near 0.16 ms and the fitted gain has settled 60 us later, so the power
* and the fit (--start in the configuration) take the two periods from 0.25 ms.
tran 1u 2.25m
let supply = vecmax(v(vdd))
let half = supply / 2

* recording starts once done has risen
meas tran t_done when v(done)=$&half rise=1
print t_done

* supply power over two whole periods of recording
meas tran supply_a avg i(vdd) from=0.25m to=2.25m
let power_uw = 1e6 * supply * abs(supply_a)
print power_uw

set wr_singlescale
set wr_vecnames
wrdata record.dat v(inp) v(inn) v(out)
.endc
.end
