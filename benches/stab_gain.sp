stab_gain: loop gain and closed-loop corner of the gain stage with its load
* Rf and the input gate share the summing node inside the cell, so no single wire of
* the loop reaches a port. The loop gain comes from two AC current injections instead,
* one into fb and one into out, with the loop closed throughout. Between those two
* nodes everything is reciprocal except the amplifier's forward path, so the
* non-reciprocal part of their 2x2 admittance is the amplifier and its return ratio
* is the loop gain.
.include ../spice/bias.spice
.include ../spice/gain_stage.spice
.include ../spice/trim_dac.spice

vdd vdd 0 {vdd}
vgain vdd vdd_gain 0
vvmid vmid_src 0 {vmid}
rvmid vmid_src vmid 100
vpre pre 0 dc {vmid} ac 0

xbias vdd 0 vbn vbp bias
xgain vdd_gain 0 pre vmid fb vbn vbp out gain_stage
* trim at mid code (32)
xdac vdd 0 vdd 0 0 0 0 0 vdd vbn vbp fb trim_dac
cload out 0 {cload}

* injectors
ifb 0 fb dc 0 ac 1
iout 0 out dc 0 ac 0

.control
set num_threads=1

op
let supply_ua = 1e6 * i(vgain)
let offset_out_mv = 1000 * (v(out) - v(vmid))
print supply_ua offset_out_mv

* headroom of the input pair and the tail, Vds - Vdsat at the operating point
* Vds comes from node voltages and Vdsat from the kit's device model, so the bench
* needs the gain stage as its schematic. Each side's first device stands for its pair.
let vdsat_pair_pre = @m.xgain.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_pair_fb = @m.xgain.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_tail = @m.xgain.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_vds_mv = 1000 * min(v(xgain.c1) - v(xgain.tail), v(xgain.c2) - v(xgain.tail))
let pair_margin_mv = 1000 * min(v(xgain.c1) - v(xgain.tail) - vdsat_pair_pre, v(xgain.c2) - v(xgain.tail) - vdsat_pair_fb)
let tail_vds_mv = 1000 * v(xgain.tail)
let tail_margin_mv = 1000 * (v(xgain.tail) - vdsat_tail)
print pair_vds_mv pair_margin_mv tail_vds_mv tail_margin_mv

* open-circuit impedances, one injection at a time
ac dec 40 10 1e9
let z11 = v(fb)
let z21 = v(out)
alter ifb acmag = 0
alter iout acmag = 1
ac dec 40 10 1e9
let z12 = v(fb)
let z22 = v(out)

* admittances, and the return ratio of the non-reciprocal part
let det = ac1.z11 * z22 - z12 * ac1.z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -ac1.z21 / det
let y22 = ac1.z11 / det
let loop = -(y21 - y12) * y12 / (y11 * y22 - y12 * y12)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac loop_lf_db find loop_db at=10
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_fc find loop_deg at=fc_hz
let found = 0
let found = (fc_hz gt 0) + (phase_fc gt -1e6) + (loop_lf_db gt -1e6)
if found < 3
  echo stab_gain: no unity crossing of the loop gain
  quit 1
end
let pm_deg = 180 + phase_fc
print pm_deg

* closed loop from pre
alter iout acmag = 0
alter vpre acmag = 1
ac dec 40 10 1e9
let gain_db = vdb(out)
meas ac closed_db find gain_db at=10
let corner_db = closed_db - 3
meas ac f_closed_hz when gain_db=corner_db fall=1
let found = 0
let found = (f_closed_hz gt 0) + (closed_db gt -1e6)
if found < 2
  echo stab_gain: no -3 dB corner of the closed loop
  quit 1
end

* open-loop gain at 10 Hz, the closed-loop gain times (1 + loop gain)
let open_loop_db = closed_db + db(1 + 10^(ac2.loop_lf_db / 20))
print open_loop_db
.endc

.end
