leakage: settled drift of out from the trimmed reset point to recording, code 32
.include ../spice/channel.spice
.include fixture.inc
.include recording.inc
.include dac_half_step.inc

vdd vdd 0 {vdd}
vvmid vmid_src 0 {vmid}
vsigp sigp 0 dc 0
vsign sign 0 dc 0

* junction leakage
* No extraction carries the junction of a pseudo-resistor's well to the substrate, so
* the kit's diode is placed here at each drawn well, 2.76 x 0.90 um (layout/preamp.py).
* The combined library has no ps2nw, and its parasitic pd2nw carries the same junction
* parameters. The p+ stripes inside the wells are the MOS devices' own drains and
* sources, whose junctions the models carry at the drawn ad, as, pd and ps.
*
* The kit's saturation current is near 1e-30 A per um2, which no junction shows. Below
* that, at the default gmin, the diode reads as a 5 fA leak only because ngspice puts
* gmin across it. We scale the diode so that the single well drawn before the tie,
* 3.44 x 1.46 um, leaks 5.0 fA at 27 C and 0.9 V of reverse bias. The model's current
* follows the perimeter, so each well drawn now leaks 3.75 fA there. The model keeps
* its own eg and xti, so the leakage rises 581 times from 27 C to 70 C, the
* diffusion-current law, which is pessimistic beside the roughly 20 times of
* generation current, and falls 143 times at 0 C.
*
* Every well now sits on a driven node, so these diodes only load vmid and pre. The
* feedback side's wells still leak 20 % more than the electrode side's, so that a well
* moved back onto a floating or island node shows in the figure.
.param junction_scale = 1.709e8
.param side_p = 1
.param side_n = 1.2
.param well_area = 2.484e-12
.param well_perimeter = 7.32e-6

* electrode side, both wells on vmid
xwellp1 0 vmid sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_p} perim={well_perimeter * junction_scale * side_p}
xwellp2 0 vmid sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_p} perim={well_perimeter * junction_scale * side_p}

* feedback side, both wells on prefb, which the channel joins to pre
xwelln1 0 xch.pre sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_n} perim={well_perimeter * junction_scale * side_n}
xwelln2 0 xch.pre sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_n} perim={well_perimeter * junction_scale * side_n}

.control
set num_threads=1

* operating points
* The search trims out in reset, where the switches tie each island to its reference.
* Once the switches are off, the islands settle wherever their own DC paths put them,
* after C2/G (tens of ms at fast_hot, seconds at tt), which no transient of the channel
* reaches. drift_signed is the settled recording out less the reset out at the same
* code, both as out - vmid.
*
* The islands' own conductance falls to about 1e-16 S at slow_cold, so gmin must lie far
* below it. Recording is taken at gmin 1e-22 and again at 1e-20, and the two must agree
* within 0.2 mV. Reset converges at once and is taken at 1e-22.
compose case_gmin values 1e-22 1e-20 1e-22
compose case_recording values 1 1 0
compose case_out values 0 0 0
compose case_pre values 0 0 0
let index = 0
while index < 3
  let gmin_now = case_gmin[index]
  set gmin_text = "$&gmin_now"
  option gmin=$gmin_text noopiter
  reset
  if case_recording[index] = 1
    set mode = recording
  else
    set mode = reset
    alter vrstb dc = 0
    alter vdone dc = 0
  end
  op
  strcmp stale $curplot const
  if $stale = 0
    echo "leakage: no $mode operating point at gmin $gmin_text"
    quit 1
  end
  let out_mv = 1000 * (v(out) - v(vmid))
  let pre_mv = 1000 * (v(xch.pre) - v(vmid))
  let xp_mv = 1000 * (v(xch.xpre.xp) - v(vmid))
  let midp_mv = 1000 * (v(xch.xpre.midp) - v(vmid))
  let xn_mv = 1000 * (v(xch.xpre.xn) - v(xch.pre))
  let midn_mv = 1000 * (v(xch.xpre.midn) - v(xch.pre))
  * When the point fails, ngspice falls back to a short transient that leaves the
  * islands wherever the supply step put them, so an island more than 10 mV from its
  * reference fails the run. Good points hold every island within about 1 mV, and
  * failed ones have left one 27 to 390 mV away.
  let island_worst_mv = abs(xp_mv)
  let island_worst_mv = island_worst_mv + (abs(xn_mv) - island_worst_mv) * (abs(xn_mv) gt island_worst_mv)
  let island_worst_mv = island_worst_mv + (abs(midp_mv) - island_worst_mv) * (abs(midp_mv) gt island_worst_mv)
  let island_worst_mv = island_worst_mv + (abs(midn_mv) - island_worst_mv) * (abs(midn_mv) gt island_worst_mv)
  if island_worst_mv > 10
    echo "leakage: an island sits $&island_worst_mv mV from its reference in $mode at gmin $gmin_text, so the operating point was not found"
    quit 1
  end
  echo "point: $mode, gmin $gmin_text: out $&out_mv mV, pre $&pre_mv mV from vmid; xp $&xp_mv, midp $&midp_mv mV from vmid; xn $&xn_mv, midn $&midn_mv mV from pre"
  set out_text = "$&out_mv"
  set pre_text = "$&pre_mv"
  setplot const
  let case_out[index] = $out_text
  let case_pre[index] = $pre_text
  destroy all
  let index = index + 1
end

* figures
* The DAC's half-step sink is on while rstb is low, so reset out carries half a step
* that the release takes away on purpose. It is added back, as calibrate does for its
* search residue, so that only the islands' move counts.
let recording_out_mv = case_out[0]
let reset_out_mv = case_out[2]
let recording_pre_mv = case_pre[0]
let reset_pre_mv = case_pre[2]
let drift_signed = recording_out_mv - reset_out_mv + half_step_mv
let drift_mv = abs(drift_signed)
let gmin_move_mv = abs(case_out[0] - case_out[1])
print reset_out_mv recording_out_mv reset_pre_mv recording_pre_mv half_step_mv
print drift_signed drift_mv gmin_move_mv
if gmin_move_mv > 0.2
  echo "leakage: recording out moves by $&gmin_move_mv mV between gmin 1e-20 and 1e-22"
  quit 1
end
.endc
.end
