preamp_noise: input-referred noise of the preamp core, 10 Hz to 10 kHz
.include ../spice/bias.spice
.include ../spice/gain_stage.spice
.include ../spice/trim_dac.spice

* supplies and pins as in the channel, recording at mid code
vdd vdd 0 {vdd}
vvmid vmid_src 0 {vmid}
rvmid vmid_src vmid 100
vvpr vpr 0 0.85
vrstb rstb 0 {vdd}
vdone done 0 {vdd}

* electrode and reference through 20 kOhm, with their pads
vsigp sigp 0 dc 0 ac 1
vsign sign 0 dc 0
rsrcp sigp inp {rsrc}
rsrcn sign inn {rsrc}
cpadp inp 0 5p
cpadn inn 0 5p

* the core, its bias and its load
xbias vdd 0 vbn vbp bias
xdut vdd 0 inp inn vmid vpr rstb done vbn vbp pre pre preamp
xgain vdd 0 pre vmid fb vbn vbp out gain_stage
xdac vdd 0 vdd 0 0 0 0 0 vdd vbn vbp fb trim_dac
cload out 0 {cload}

* wires between the blocks, as estimated for the channel
cw_pre pre 0 20f
cw_fb fb 0 10f
cw_out out 0 30f
cw_vmid vmid 0 50f
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f

.control
set num_threads=1
option gmin=1e-12
noise v(pre) vsigp dec 20 10 10k

* density at 10 kHz, sources included, for the frozen-noise estimate of the release
setplot noise1
let last = length(inoise_spectrum) - 1
let density_10k_nv = 1e9 * inoise_spectrum[last]
print density_10k_nv
setplot noise2
let noise_uvrms = 1e6 * inoise_total
print noise_uvrms
.endc
.end
