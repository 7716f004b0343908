leakage: settled output drift from junction leakage on the preamp's islands
.include ../spice/channel.spice
.include fixture.inc
.include recording.inc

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
* The feedback side's wells leak 20 % more than the electrode side's, so that the
* sides' difference, which is what reaches out, shows in the figure.
*
* The figure before the tie came from this deck on a copy of the project with both
* pseudo-resistors of each side in one well on their middle node, in spice/preamp.spice
* and layout/preamp.py, and with one diode of 5.0224e-12 and 9.8e-6 on each of
* xch.xpre.midp and xch.xpre.midn in place of the four below.
.param leak = 1
.param junction_scale = 1.709e8
.param side_p = {leak}
.param side_n = {1.2 * leak}
.param well_area = 2.484e-12
.param well_perimeter = 7.32e-6

* electrode side, both wells on vmid
xwellp1 0 vmid sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_p} perim={well_perimeter * junction_scale * side_p}
xwellp2 0 vmid sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_p} perim={well_perimeter * junction_scale * side_p}

* feedback side, inner well on vmid, outer well on prefb, which the channel joins to pre
xwelln1 0 vmid sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_n} perim={well_perimeter * junction_scale * side_n}
xwelln2 0 xch.pre sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area * junction_scale * side_n} perim={well_perimeter * junction_scale * side_n}

.control
set num_threads=1

* settled operating point
* The islands' own conductance falls to about 1e-16 S at slow_cold, so gmin must lie far
* below it. We take the point at gmin 1e-22 and again at 1e-20, and the two drifts must
* agree within 0.2 mV. At each gmin the point is run with the leakage and with it
* scaled down a million times, and drift_mv is the move of out between the two.
compose case_gmin values 1e-20 1e-20 1e-22 1e-22
compose case_leak values 1 1e-6 1 1e-6
compose case_out values 0 0 0 0
let index = 0
while index < 4
  let gmin_now = case_gmin[index]
  let leak_now = case_leak[index]
  set gmin_text = "$&gmin_now"
  set leak_text = "$&leak_now"
  option gmin=$gmin_text noopiter
  alterparam leak = $leak_text
  reset
  op
  strcmp stale $curplot const
  if $stale = 0
    echo "leakage: no operating point at gmin $gmin_text, leakage scale $leak_text"
    quit 1
  end
  let out_mv = 1000 * (v(out) - v(vmid))
  let xp_mv = 1000 * (v(xch.xpre.xp) - v(vmid))
  let midp_mv = 1000 * (v(xch.xpre.midp) - v(vmid))
  let xn_mv = 1000 * (v(xch.xpre.xn) - v(xch.pre))
  let midn_mv = 1000 * (v(xch.xpre.midn) - v(xch.pre))
  * When the point fails, ngspice falls back to a short transient that leaves the
  * islands wherever the supply step put them, so an island far from its reference
  * fails the run.
  let island_worst_mv = abs(xp_mv)
  let island_worst_mv = island_worst_mv + (abs(xn_mv) - island_worst_mv) * (abs(xn_mv) gt island_worst_mv)
  let island_worst_mv = island_worst_mv + (abs(midp_mv) - island_worst_mv) * (abs(midp_mv) gt island_worst_mv)
  let island_worst_mv = island_worst_mv + (abs(midn_mv) - island_worst_mv) * (abs(midn_mv) gt island_worst_mv)
  if island_worst_mv > 400
    echo "leakage: an island sits $&island_worst_mv mV from its reference at gmin $gmin_text, so the operating point was not found"
    quit 1
  end
  echo "point: gmin $gmin_text, leakage $leak_text: out $&out_mv mV; xp $&xp_mv, midp $&midp_mv mV from vmid; xn $&xn_mv, midn $&midn_mv mV from pre"
  set out_text = "$&out_mv"
  setplot const
  let case_out[index] = $out_text
  destroy all
  let index = index + 1
end

* figures
let drift_signed = case_out[2] - case_out[3]
let drift_coarse = case_out[0] - case_out[1]
let drift_mv = abs(drift_signed)
let out_offset_mv = case_out[2]
let gmin_move_mv = abs(drift_signed - drift_coarse)
print out_offset_mv drift_signed drift_mv gmin_move_mv
if gmin_move_mv > 0.2
  echo "leakage: the drift moves by $&gmin_move_mv mV between gmin 1e-20 and 1e-22"
  quit 1
end
.endc
.end
