stab_preamp: loop gain of the preamp in recording, reset and release
* The loop is opened between pre and prefb of a whole preamp by a 0 V source with a
* current injector beside it (Middlebrook's double injection), so the operating point
* stays the closed-loop one.
* The cells come with the run's netlist, so none is included here.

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
* input pad and wiring, 5 pF a side, as in the channel fixture
cpadp inp 0 5p
cpadn inn 0 5p
vrstb rstb 0 {vdd}
vdone done 0 {vdd}

xbias vdd 0 vbn vbp bias
xdut vdd 0 inp inn vmid vpr rstb done vbn vbp pre prefb preamp

* probe
vinject pre prefb dc 0 ac 0
iinject 0 prefb dc 0 ac 0

* next stage as the load, trim at mid code
xgain vdd 0 pre vmid fb vbn vbp out gain_stage
xdac vdd 0 vdd 0 0 0 0 0 vdd vbn vbp fb trim_dac
cload out 0 {cload}
cw_pre pre 0 20f
cw_fb fb 0 10f
cw_out out 0 30f
cw_vmid vmid 0 50f
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f

* switch gate hold for the release sweep
* The source reaches the gate through a resistor, so that one deck covers every mode.
* At 1e15 Ohm it adds less than gmin and the preamp drives its own gate. At 1 Ohm the
* source sets the gate.
vswg swg_set 0 0
rswg swg_set xdut.swg 1e15

.control
set num_threads=1
* noopiter skips the plain Newton start, which never converges here, and shortens
* every operating point.
option gmin=1e-12 noopiter keepopinfo
save v(pre) v(prefb) i(vinject)

* release sweep
* swg steps by 100 mV from 0 V, where the switch is fully on, until the crossover comes
* back within 1 % of the recording one or swg reaches vmid + 0.3 V. Two passes of 50 and
* 25 mV around the worst point follow. Every point costs two operating points, and the
* dip is about 250 mV wide at every corner, so the coarse pass cannot step over it.
let coarse_step = 0.1
let swg_top = mid + 0.3
let coarse_count = floor(swg_top / coarse_step + 1e-6) + 1

* cases: recording, reset, reset at 5 kOhm, release, release at 5 kOhm
compose case_rstb values 1 0 0 1 1
compose case_done values 1 0 0 0 0
compose case_swept values 0 0 0 1 1
compose case_5k values 0 0 1 0 1
set fc_record = 0
set offset_worst = 0
let index = 0
foreach case record reset reset_5k release release_5k

  * mode
  let level = supply * case_rstb[index]
  alter vrstb dc = $&level
  let level = supply * case_done[index]
  alter vdone dc = $&level
  if case_swept[index]
    alter rswg resistance = 1
    let count = coarse_count
    let passes = 3
  else
    alter rswg resistance = 1e15
    let count = 1
    let passes = 1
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
  set switch_off = 0
  let pass = 0
  let point = 0
  while pass < passes
    if pass = 0
      let swg_now = point * coarse_step
    else
      let swg_now = centre + (2 * point - 1) * coarse_step / 2^pass
    end
    let inside = (swg_now gt -1e-6) * (swg_now lt swg_top + 1e-6)
    if inside
      alter vswg dc = $&swg_now
      set swg_text = "$&swg_now"

      * voltage injection, then current injection
      alter iinject acmag = 0
      alter vinject acmag = 1
      ac dec 20 1 1e9
      set tv_plot = $curplot
      let tv = -v(pre)/v(prefb)
      alter vinject acmag = 0
      alter iinject acmag = 1
      ac dec 20 1 1e9

      * Each run must leave its own plot, or the loop gain would come from stale data.
      strcmp voltage_run $tv_plot const
      strcmp current_run $curplot $tv_plot
      if $voltage_run = 0 or $current_run = 0
        echo "stab_preamp: ac analysis failed in case $case at swg $swg_text V"
        quit 1
      end

      * operating point of the closed loop
      * op1 is the voltage run's operating point, since every point starts on a fresh
      * list of plots.
      let offset_mv = 1e9
      let offset_mv = 1000 * abs(op1.v(pre) - mid)
      if offset_mv > 50
        echo "stab_preamp: pre sits $&offset_mv mV from vmid in case $case at swg $swg_text V"
        quit 1
      end
      if offset_mv > $offset_worst
        set offset_worst = "$&offset_mv"
      end

      let ti = -i(vinject)/(i(vinject) + 1)
      let loop = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
      let loop_mag = mag(loop)
      let loop_deg = 180/pi*cph(loop)

      * A loop gain that stays on one side of unity has no margin to take. Any other
      * failed measure stops the run, because meas keeps its old value when it fails.
      let crossing = (vecmax(loop_mag) gt 1) * (vecmin(loop_mag) lt 1)
      if crossing
        let point_fc_hz = -1
        let point_phase_deg = 1e9
        meas ac point_fc_hz when loop_mag=1 fall=1
        meas ac point_phase_deg find loop_deg at=point_fc_hz
        if point_fc_hz <= 0 or point_phase_deg > 1e8
          echo "stab_preamp: no unity crossing taken in case $case at swg $swg_text V"
          quit 1
        end
        let pm = 180 + point_phase_deg
        echo "margin: case $case, swg $swg_text V, fc $&point_fc_hz Hz, pm $&pm deg"
        if pm < $case_pm
          set case_pm = "$&pm"
          set case_fc = "$&point_fc_hz"
          set case_swg = "$swg_text"
        end
        if case_swept[index]
          let near_record = abs(point_fc_hz / $fc_record - 1) lt 0.01
          if near_record
            set switch_off = 1
          end
        end
      else
        echo "margin: case $case, swg $swg_text V, no unity crossing, skipped"
      end
      destroy all
    end

    * next point
    let point = point + 1
    if pass = 0 and (point = count or $switch_off)
      let pass = 1
      let point = 0
      let centre = $case_swg
    end
    if pass > 0 and point = 2
      let pass = pass + 1
      let point = 0
      let centre = $case_swg
    end
  end

  if $case_pm > 1e8
    echo "stab_preamp: case $case has no unity crossing at any point"
    quit 1
  end
  set pm_$case = $case_pm
  set fc_$case = $case_fc
  set swg_$case = $case_swg
  let index = index + 1
end

* figures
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
let op_offset_mv = $offset_worst
print op_offset_mv
print fc_record_hz pm_record_deg
print fc_reset_hz pm_reset_deg
print fc_reset_5k_hz pm_reset_5k_deg
print fc_release_hz pm_release_deg pm_release_swg_v
print fc_release_5k_hz pm_release_5k_deg pm_release_5k_swg_v

* release margins, reported beside the row
let release_pm_20k_deg = pm_release_deg
let release_pm_5k_deg = pm_release_5k_deg
print release_pm_20k_deg release_pm_5k_deg

* the row: recording and reset with the 20 kOhm sources
let pm_deg = pm_record_deg
if pm_reset_deg < pm_deg
  let pm_deg = pm_reset_deg
end
print pm_deg
.endc
.end
