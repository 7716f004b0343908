release_step: input step response of the preamp with its switch gate held mid-release
* The cells come with the run's netlist, so none is included here.

.param vpr_pin = 0.85
.csparam mid = {vmid}
.csparam rsrc_value = {rsrc}

* 20 uV differential step, 2 mV at pre through C1/C2, well inside the linear range
.param step_at = 20u
.param step_size = 20u

* end of the step's transient and its largest step
* pre leaves the 1 % band for the last time by 68, 76 and 93 us at fast_hot, tt and
* slow_cold, so 160 us leaves the 40 us of quiet that the ringing check needs. Against
* 200 us at a 20 ns step, settle_us moved by 0.07 % at most and excursion_mv not at all
* at tt and fast_hot, in both cases.
.param step_end = 160u
.param step_max = 50n
.csparam step_end = {step_end}
.csparam step_max = {step_max}
.csparam ring_limit = {step_end - 40u}

vdd vdd 0 {vdd}
vvmid vmid_src 0 {vmid}
rvmid vmid_src vmid 100
vvpr vpr 0 {vpr_pin}
vsigp sigp 0 pwl(0 0 {step_at} 0 {step_at + 10n} {step_size / 2})
vsign sign 0 pwl(0 0 {step_at} 0 {step_at + 10n} {-step_size / 2})
rsrcp sigp inp {rsrc}
rsrcn sign inn {rsrc}
cpadp inp 0 5p
cpadn inn 0 5p
vrstb rstb 0 {vdd}
vdone done 0 0

xbias vdd 0 vbn vbp bias
xdut vdd 0 inp inn vmid vpr rstb done vbn vbp pre prefb preamp

* loop probe of stab_preamp, both sources at zero in the transient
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

* gate hold: the source sets swg through 1 Ohm
vswg swg_set 0 0
rswg swg_set xdut.swg 1

.control
set num_threads=1
option gmin=1e-12 noopiter
save v(pre) v(prefb) i(vinject)

* cases: the run's sources, then 5 kOhm
let case_source = vector(2)
let case_source[0] = rsrc_value
let case_source[1] = 5e3
let coarse_step = 0.1
let swg_top = mid + 0.3
let coarse_count = floor(swg_top / coarse_step + 1e-6) + 1
let index = 0
while index < 2
  let source = case_source[index]
  alter rsrcp resistance = $&source
  alter rsrcn resistance = $&source
  set source_text = "$&source"

  * worst margin of the release
  * The gate is swept as in stab_preamp, 100 mV steps from 0 V to vmid + 0.3 V and
  * two passes of 50 and 25 mV around the worst point, so the hold lands on the
  * same gate voltage as that bench's pm_release_swg_v at every corner. The sweeps
  * start at 1 kHz and stop at 100 MHz, on the same points as that bench's sweep from
  * 1 Hz to 1 GHz, because every unity crossing lies between 12 kHz and 1.4 MHz.
  set case_pm = 1e9
  set case_swg = 0
  let pass = 0
  let point = 0
  while pass < 3
    if pass = 0
      let swg_now = point * coarse_step
    else
      let swg_now = centre + (2 * point - 1) * coarse_step / 2^pass
    end
    let inside = (swg_now gt -1e-6) * (swg_now lt swg_top + 1e-6)
    if inside
      alter vswg dc = $&swg_now
      set swg_text = "$&swg_now"
      alter iinject acmag = 0
      alter vinject acmag = 1
      ac dec 20 1k 1e8
      set tv_plot = $curplot
      let tv = -v(pre)/v(prefb)
      alter vinject acmag = 0
      alter iinject acmag = 1
      ac dec 20 1k 1e8
      strcmp voltage_run $tv_plot const
      strcmp current_run $curplot $tv_plot
      if $voltage_run = 0 or $current_run = 0
        echo "release_step: ac analysis failed with $source_text Ohm at swg $swg_text V"
        quit 1
      end
      let ti = -i(vinject)/(i(vinject) + 1)
      let loop = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
      let loop_mag = mag(loop)
      let loop_deg = 180/pi*cph(loop)
      let crossing = (vecmax(loop_mag) gt 1) * (vecmin(loop_mag) lt 1)
      if crossing
        let point_fc_hz = -1
        let point_phase_deg = 1e9
        meas ac point_fc_hz when loop_mag=1 fall=1
        meas ac point_phase_deg find loop_deg at=point_fc_hz
        if point_fc_hz <= 0 or point_phase_deg > 1e8
          echo "release_step: no unity crossing taken with $source_text Ohm at swg $swg_text V"
          quit 1
        end
        let pm = 180 + point_phase_deg
        echo "margin: $source_text Ohm, swg $swg_text V, fc $&point_fc_hz Hz, pm $&pm deg"
        if pm < $case_pm
          set case_pm = "$&pm"
          set case_swg = "$swg_text"
        end
      end
      destroy all
    end
    let point = point + 1
    if pass = 0 and point = coarse_count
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
    echo "release_step: no unity crossing at any gate voltage with $source_text Ohm"
    quit 1
  end

  * step with the gate held there
  alter vswg dc = $case_swg
  tran 2n $&step_end 0 $&step_max

  * ringing after the step
  * The step leaves pre on a decay toward its old level, so the band is 1 % of the
  * largest excursion around the value at the end of the window, and the figure is the
  * time from the step until pre last leaves that band. A ring still going in the
  * last 40 us would make the end value meaningless, so that fails the run.
  let pre_end = 1e9
  let pre_high = 1e9
  let pre_low = -1e9
  meas tran pre_end find v(pre) at=$&step_end
  meas tran pre_high max v(pre) from=20u to=$&step_end
  meas tran pre_low min v(pre) from=20u to=$&step_end
  let missing = (pre_end gt 1e8) + (pre_high gt 1e8) + (pre_low lt -1e8)
  if missing > 0
    echo "release_step: a measurement of pre was not taken with $source_text Ohm"
    quit 1
  end
  let excursion = pre_high - pre_end
  let excursion_low = pre_end - pre_low
  if excursion_low > excursion
    let excursion = excursion_low
  end
  let band = 0.01 * excursion
  let deviation = abs(v(pre) - pre_end)
  let settle_at = -1
  meas tran settle_at when deviation=$&band cross=last from=20u to=$&step_end
  if settle_at < 20e-6
    echo "release_step: pre never left the 1 % band after the step with $source_text Ohm"
    quit 1
  end
  if settle_at > ring_limit
    echo "release_step: pre still rings 40 us before the end with $source_text Ohm"
    quit 1
  end
  let settle_value = 1e6 * (settle_at - 20e-6)
  let excursion_value = 1000 * excursion
  echo "case $source_text Ohm: gate held at $case_swg V, margin $case_pm deg, settled $&settle_value us after the step"
  set settle_text = "$&settle_value"
  set excursion_text = "$&excursion_value"
  setplot const
  destroy all
  if index = 0
    let settle_us = $settle_text
    let excursion_mv = $excursion_text
    let swg_hold_v = $case_swg
    let pm_hold_deg = $case_pm
  else
    let settle_5k_us = $settle_text
    let excursion_5k_mv = $excursion_text
    let swg_hold_5k_v = $case_swg
    let pm_hold_5k_deg = $case_pm
  end
  let index = index + 1
end

* figures
print swg_hold_v pm_hold_deg excursion_mv settle_us
print swg_hold_5k_v pm_hold_5k_deg excursion_5k_mv settle_5k_us
.endc
.end
