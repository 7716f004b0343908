stab_preamp: loop gain of the preamp in recording, reset and release
* The loop is opened between pre and prefb of a whole preamp by a 0 V source with a
* current injector beside it (Middlebrook's double injection), so the operating point
* stays the closed-loop one.
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/gain_stage.spice
.include ../spice/trim_dac.spice

.param vpr_pin = 0.85
.csparam supply = {vdd}
.csparam mid = {vmid}
.csparam rsrc_value = {rsrc}

vdd vdd 0 {vdd}
vvmid vmid_src 0 {vmid}
rvmid vmid_src vmid 100
vvpr vpr 0 {vpr_pin}
rsrcp inp 0 {rsrc}
rsrcn inn 0 {rsrc}
vrstb rstb 0 {vdd}
vdone done 0 {vdd}

xbias vdd 0 vbn vbp bias
xdut vdd 0 inp inn vmid vpr rstb done vbn vbp pre prefb preamp

* probe
vinject pre prefb dc 0 ac 0
iinject 0 prefb dc 0 ac 0

* next stage as the load, trim at mid code
xgain vdd 0 pre vmid fb vbn vbp out gain_stage
xdac vdd 0 vdd 0 0 0 0 0 vbn vbp fb trim_dac
cload out 0 {cload}
cw_pre pre 0 20f
cw_fb fb 0 10f
cw_out out 0 30f
cw_vmid vmid 0 50f
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f

* switch gate hold for the release sweep
* The gate is reached through a resistor, so that one deck covers every mode. At 1e15
* Ohm it is far below gmin and the preamp drives its own gate; at 1 Ohm the source sets it.
vswg swg_set 0 0
rswg swg_set xdut.swg 1e15

.control
set num_threads=1
option gmin=1e-12
save v(pre) v(prefb) i(vinject)

let swg_step = 0.025
let swg_top = mid + 0.3 + 1e-6

* cases: recording, reset, reset at 5 kOhm, release, release at 5 kOhm
compose case_rstb values 1 0 0 1 1
compose case_done values 1 0 0 0 0
compose case_forced values 0 0 0 1 1
compose case_5k values 0 1 0 0 1
let index = 0
foreach case record reset reset_5k release release_5k

  * mode of the case
  let level = supply * case_rstb[index]
  alter vrstb dc = $&level
  let level = supply * case_done[index]
  alter vdone dc = $&level
  if case_forced[index]
    alter rswg resistance = 1
    let swg_end = swg_top
  else
    alter rswg resistance = 1e15
    let swg_end = 0
  end
  let source = rsrc_value
  if case_5k[index]
    let source = 5e3
  end
  alter rsrcp resistance = $&source
  alter rsrcn resistance = $&source
  set case_pm = 1e9
  set case_fc = 0
  set case_swg = 0
  set case_skipped = 0

  let swg_now = 0
  while swg_now <= swg_end
    alter vswg dc = $&swg_now
    set swg_text = "$&swg_now"

    * voltage injection, then current injection
    alter iinject acmag = 0
    alter vinject acmag = 1
    ac dec 20 1 1e9
    let tv = -v(pre)/v(prefb)
    set tv_plot = $curplot
    alter vinject acmag = 0
    alter iinject acmag = 1
    ac dec 20 1 1e9
    let ti = -i(vinject)/(i(vinject) + 1)
    let loop = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_deg = 180/pi*cph(loop)

    * A point whose loop gain stays on one side of unity has no margin to take.
    let above = vecmax(loop_mag) > 1
    let below = vecmin(loop_mag) < 1
    if above and below
      let fc = -1
      let phase = 1e9
      meas ac fc when loop_mag=1 fall=1
      meas ac phase find loop_deg at=fc
      if fc <= 0 or phase > 1e8
        echo "stab_preamp: no unity crossing taken in case $case at swg $swg_text V"
        quit 1
      end
      let pm = 180 + phase
      echo "margin: case $case swg $swg_text V fc $&fc Hz pm $&pm deg"
      if pm < $case_pm
        set case_pm = "$&pm"
        set case_fc = "$&fc"
        set case_swg = "$swg_text"
      end
    else
      echo "margin: case $case swg $swg_text V has no unity crossing, skipped"
      set case_skipped = "yes"
    end
    destroy $tv_plot $curplot

    let swg_now = swg_now + swg_step
  end

  if $case_pm > 1e8
    echo "stab_preamp: case $case has no margin at any point"
    quit 1
  end
  set pm_$case = $case_pm
  set fc_$case = $case_fc
  set swg_$case = $case_swg
  let index = index + 1
end

let fc_record_hz = $fc_record
let pm_record_deg = $pm_record
let fc_reset_hz = $fc_reset
let pm_reset_deg = $pm_reset
let fc_reset_5k_hz = $fc_reset_5k
let pm_reset_5k_deg = $pm_reset_5k
let fc_release_hz = $fc_release
let pm_release_deg = $pm_release
let pm_release_swg_v = $swg_release
let fc_release_5k_hz = $fc_release_5k
let pm_release_5k_deg = $pm_release_5k
let pm_release_5k_swg_v = $swg_release_5k
print fc_record_hz pm_record_deg
print fc_reset_hz pm_reset_deg
print fc_reset_5k_hz pm_reset_5k_deg
print fc_release_hz pm_release_deg pm_release_swg_v
print fc_release_5k_hz pm_release_5k_deg pm_release_5k_swg_v

let pm_deg = pm_record_deg
if pm_reset_deg < pm_deg
  let pm_deg = pm_reset_deg
end
print pm_deg
.endc
.end
