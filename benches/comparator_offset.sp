comparator_offset: offset, strobe, decision delay, kickback, headroom and reset current of the comparator
.include ../spice/comparator.spice

.param tper={1/fclk}
.param half={tper/2}
.param vspan=12m vstep=0.2m vod=1m
.param mode=0 vos=0

* The gain stage drives out with about 50 kOhm from 0.4 to 6 MHz, so a kick on its
* 2 pF decays in about 100 ns.
.param rdrive=50k

* Decisions hinge on tens of microvolts, so the default tolerances are too coarse.
* Trapezoidal integration also rings on the switched nodes and shifted the offset
* with the time step.
.option reltol=1e-5 method=gear

vsup vdd 0 {vdd}
vref vmid 0 {vmid}

* clock, high first, an edge every half period
vclk clk 0 pulse(0 {vdd} 0 5n 5n {half-5n} {tper})

* four periods in reset, then enabled half way between two edges
ven cmp_en 0 pwl(0 0 {4*tper+half/2} 0 {4*tper+half/2+5n} {vdd})

* Mode 0 walks out - vmid from -vspan up to +vspan and back in steps of vstep, one
* step each half period, offset by half a step so that no step lands on zero. Mode 1
* toggles it between vos + vod and vos - vod every half period, +vod at the first
* enabled decision. Every change falls half way between two edges, so out has
* settled at the edge that follows.
.param nsteps={2*vspan/vstep}
bstair stair 0 v = {vstep}*({nsteps} - abs({nsteps} - max(0, floor((time - {4*tper+half/2})/{half})))) - {vspan - vstep/2}
vtoggle toggle 0 pulse({vod} {-vod} {4*tper+1.5*half} 100n 100n {half-100n} {tper})
bsrc src 0 v = v(vmid) + ({mode} > 0.5 ? {vos} + v(toggle) : v(stair))

* gain stage output as seen by the comparator
rdrive src out {rdrive}
cout out 0 {cload}

xcmp vdd 0 out vmid clk cmp_en cmp comparator
cfan cmp 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(cmp) v(out) v(vmid) v(src) v(cmp_en) v(xcmp.eval) i(vsup)
tran 10n 1.28m 0 100n

* timing from the waveforms
let half = mean(v(vdd)) / 2
meas tran edge1 when v(clk)=$&half fall=1
meas tran edge2 when v(clk)=$&half fall=2
let period = edge2 - edge1
let halfper = period / 2
if period < 9u or period > 11u
  echo Error: clock period $&period not found
  quit 1
end

* reset current over three clock periods with cmp_en low
let reset_from = period
let reset_to = 4 * period
meas tran ireset avg i(vsup) from=$&reset_from to=$&reset_to
let ireset_na = -ireset * 1e9

* Each trip point lies between the two decisions on either side of the change of cmp.
* A decision follows every edge, and the edges fall at multiples of half a period.
let input = v(out) - v(vmid)
let enabled_at = 4 * period + halfper / 2
meas tran t_up when v(cmp)=$&half rise=1
meas tran t_down when v(cmp)=$&half fall=1
let edge_up = floor(t_up / halfper) * halfper
let edge_down = floor(t_down / halfper) * halfper
if edge_up < enabled_at + halfper
  echo Error: cmp high at the first enabled decision, trip point below the staircase
  quit 1
end
if t_down < t_up
  echo Error: cmp fell before it rose
  quit 1
end
let up_after_at = edge_up - 10n
let up_before_at = edge_up - halfper - 10n
let down_after_at = edge_down - 10n
let down_before_at = edge_down - halfper - 10n
meas tran up_after find input at=$&up_after_at
meas tran up_before find input at=$&up_before_at
meas tran down_after find input at=$&down_after_at
meas tran down_before find input at=$&down_before_at

let trip_up = (up_after + up_before) / 2
let trip_down = (down_after + down_before) / 2
let offset_mv = (trip_up + trip_down) / 2 * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3
print ireset_na offset_mv hysteresis_mv

* delay run at +-vod about the trip point, one decision after each edge
let vos_found = offset_mv * 1e-3
alterparam vos = $&vos_found
alterparam mode = 1
reset
save v(vdd) v(clk) v(cmp) v(out) v(src) v(xcmp.eval) v(xcmp.tail) v(xcmp.xp) v(xcmp.xn) v(xcmp.g1)
+ @m.xcmp.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
tran 1n 70u 0 20n
let half = mean(v(vdd)) / 2

meas tran edge2 when v(clk)=$&half fall=2
meas tran edge1 when v(clk)=$&half fall=1
let period = edge2 - edge1

* cmp_en rises half way between two edges and the comparator decides at once on
* +vod. The edges that follow decide -vod after rising edge 6 and +vod after falling
* edge 6, the pair measured here.

* strobe: the precharge that follows each of those two edges
meas tran strobe_rise trig v(clk) val=$&half rise=6 targ v(xcmp.eval) val=$&half rise=3
meas tran strobe_fall trig v(clk) val=$&half fall=6 targ v(xcmp.eval) val=$&half rise=4
let strobe_ns = strobe_fall * 1e9
if strobe_rise < strobe_fall
  let strobe_ns = strobe_rise * 1e9
end
let strobe_max_ns = strobe_fall * 1e9
if strobe_rise > strobe_fall
  let strobe_max_ns = strobe_rise * 1e9
end

* decision delay from the edge
meas tran delay_fall trig v(clk) val=$&half rise=6 targ v(cmp) val=$&half fall=1
meas tran delay_rise trig v(clk) val=$&half fall=6 targ v(cmp) val=$&half rise=2
let delay_ns = delay_rise * 1e9
if delay_fall > delay_rise
  let delay_ns = delay_fall * 1e9
end
let delay_min_ns = delay_rise * 1e9
if delay_fall < delay_rise
  let delay_min_ns = delay_fall * 1e9
end

* kickback at out, at the decision and over the half period that follows
let kick = v(out) - v(src)
meas tran edge6 when v(clk)=$&half fall=6
let kick_at = edge6 + delay_rise
let kick_from = edge6 - 0.1 * period
let kick_to = edge6 + 0.45 * period
meas tran kick_decision find kick at=$&kick_at
meas tran kick_high max kick from=$&kick_from to=$&kick_to
meas tran kick_low min kick from=$&kick_from to=$&kick_to
let kick_decision_mv = kick_decision * 1e3
let kick_mv = kick_high * 1e3
if -kick_low > kick_high
  let kick_mv = -kick_low * 1e3
end
print strobe_ns strobe_max_ns delay_ns delay_min_ns kick_decision_mv kick_mv

* headroom half way through the integration after falling edge 6
* Vds comes from node voltages. Vdsat comes from the devices' own figures, which
* exist because the comparator is simulated as its schematic.
meas tran eval_at when v(xcmp.eval)=$&half rise=4
let mid_at = (eval_at + edge6 + delay_rise) / 2
let tail_vds = v(xcmp.tail)
let pair_vds = v(xcmp.xp) - v(xcmp.tail)
let pair_vds_n = v(xcmp.xn) - v(xcmp.tail)
meas tran tail_vds_v find tail_vds at=$&mid_at
meas tran pair_vds_p find pair_vds at=$&mid_at
meas tran pair_vds_n_v find pair_vds_n at=$&mid_at
meas tran tail_vdsat find @m.xcmp.xmt.msky130_fd_pr__nfet_01v8[vdsat] at=$&mid_at
meas tran pair_vdsat_p find @m.xcmp.xm1a.msky130_fd_pr__nfet_01v8[vdsat] at=$&mid_at
meas tran pair_vdsat_n find @m.xcmp.xm2a.msky130_fd_pr__nfet_01v8[vdsat] at=$&mid_at
let tail_margin_mv = (tail_vds_v - tail_vdsat) * 1e3
let pair_margin_mv = (pair_vds_p - pair_vdsat_p) * 1e3
if pair_vds_n_v - pair_vdsat_n < pair_vds_p - pair_vdsat_p
  let pair_margin_mv = (pair_vds_n_v - pair_vdsat_n) * 1e3
end
let tail_vds_mv = tail_vds_v * 1e3
let pair_vds_mv = pair_vds_p * 1e3
print tail_vds_mv tail_margin_mv pair_vds_mv pair_margin_mv
.endc

.end
