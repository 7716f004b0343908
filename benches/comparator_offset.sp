comparator_offset: offset, strobe, decision delays, kickback, headroom, excursions beyond the rails and reset current of the comparator
.include ../spice/bias.spice
.include ../spice/comparator.spice

.param tper={1/fclk}
.param half={tper/2}
.param vspan=12m vstep=0.2m vod=1m
.param mode=0 vos=0

* The gain stage drives out with about 50 kOhm from 0.4 to 6 MHz, so a kick on its
* 2 pF decays in about 100 ns.
.param rdrive=50k

* In the channel cmp_en starts to rise 4.5 ns after a clock edge starts: 2.5 ns to
* the threshold and 2 ns through the bridges and the logic.
.param en_delay=4.5n

* Decisions hinge on tens of microvolts, so the default tolerances are too coarse.
* Trapezoidal integration also rings on the switched nodes and shifted the offset
* with the time step.
.option reltol=1e-5 method=gear

vsup vdd 0 {vdd}
vref vmid 0 {vmid}

* bias on its own supply, so that vsup meters the comparator alone
vbias_sup vdd_bias 0 {vdd}
xbias vdd_bias 0 vbn vbp bias
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f

* clock, high first, an edge every half period
vclk clk 0 pulse(0 {vdd} 0 5n 5n {half-5n} {tper})

* enable
* Modes 0 and 1 hold four periods in reset and enable half way between two edges.
* Mode 2 enables as cal_sar does, just after a rising edge and later just after a
* falling one, and disables just after an edge of each polarity.
.param en_up1={mode > 1.5 ? 4*tper + en_delay : 4*tper + half/2}
.param en_down1={mode > 1.5 ? 5*tper + en_delay : 1}
.param en_up2={mode > 1.5 ? 5*tper + half + en_delay : 2}
.param en_down2={mode > 1.5 ? 6*tper + half + en_delay : 3}
ven cmp_en 0 pwl(0 0 {en_up1} 0 {en_up1+5n} {vdd} {en_down1} {vdd} {en_down1+5n} 0
+ {en_up2} 0 {en_up2+5n} {vdd} {en_down2} {vdd} {en_down2+5n} 0)

* Mode 0 walks out - vmid from -vspan up to +vspan and back in steps of vstep, one
* step each half period, offset by half a step so that no step lands on zero. Mode 1
* toggles it between vos + vod and vos - vod every half period, +vod at the first
* enabled decision. Every change falls half way between two edges, so out has
* settled at the edge that follows. Mode 2 holds vos + vod.
.param nsteps={2*vspan/vstep}
bstair stair 0 v = {vstep}*({nsteps} - abs({nsteps} - max(0, floor((time - {4*tper+half/2})/{half})))) - {vspan - vstep/2}
vtoggle toggle 0 pulse({vod} {-vod} {4*tper+1.5*half} 100n 100n {half-100n} {tper})
bsrc src 0 v = v(vmid) + ({mode} > 1.5 ? {vos} + {vod} : ({mode} > 0.5 ? {vos} + v(toggle) : v(stair)))

* gain stage output as seen by the comparator
rdrive src out {rdrive}
cout out 0 {cload}

xcmp vdd 0 out vmid clk cmp_en vbn vbp cmp comparator
cfan cmp 0 5f

.control
set num_threads=1

* every node inside the comparator, for the excursions beyond the rails
set cmp_nodes = ( enb en cd1 cd2 cd3 cd4 cd5 clkd eg_nand eg_n1 eg_p1 eg_nor eg_or steady eg_s1
+ evalb nev_n eval g1_r1 g1_r2 g1_r3 g1_r4 g1 g2_r1 g2_r2 g2_r3 g2_r4 g2 xp xn tail sink lp ln
+ lpb lnb x1 xa_n xo_p x2 y2 doneb xb_n tailb ta_n tailon rs_p1 rs_p2 q ss_p qb
+ clkgb cg_n clkg en_slowb el_n en_late nev_n2 )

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
save v(vdd) v(clk) v(cmp) v(out) v(src)
+ @m.xcmp.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmp.xmt2.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmp.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xcmp.enb) v(xcmp.en) v(xcmp.cd1) v(xcmp.cd2) v(xcmp.cd3) v(xcmp.cd4) v(xcmp.cd5)
+ v(xcmp.clkd) v(xcmp.eg_nand) v(xcmp.eg_n1) v(xcmp.eg_p1) v(xcmp.eg_nor) v(xcmp.eg_or)
+ v(xcmp.steady) v(xcmp.eg_s1) v(xcmp.evalb) v(xcmp.nev_n) v(xcmp.eval)
+ v(xcmp.g1_r1) v(xcmp.g1_r2) v(xcmp.g1_r3) v(xcmp.g1_r4) v(xcmp.g1)
+ v(xcmp.g2_r1) v(xcmp.g2_r2) v(xcmp.g2_r3) v(xcmp.g2_r4) v(xcmp.g2)
+ v(xcmp.xp) v(xcmp.xn) v(xcmp.tail) v(xcmp.sink) v(xcmp.lp) v(xcmp.ln) v(xcmp.lpb) v(xcmp.lnb)
+ v(xcmp.x1) v(xcmp.xa_n) v(xcmp.xo_p) v(xcmp.x2) v(xcmp.y2) v(xcmp.doneb) v(xcmp.xb_n)
+ v(xcmp.tailb) v(xcmp.ta_n) v(xcmp.tailon) v(xcmp.rs_p1) v(xcmp.rs_p2) v(xcmp.q)
+ v(xcmp.ss_p) v(xcmp.qb) v(xcmp.clkgb) v(xcmp.cg_n) v(xcmp.clkg) v(xcmp.en_slowb)
+ v(xcmp.el_n) v(xcmp.en_late) v(xcmp.nev_n2)
tran 1n 70u 0 20n
let half = mean(v(vdd)) / 2

meas tran edge2 when v(clk)=$&half fall=2
meas tran edge1 when v(clk)=$&half fall=1
let period = edge2 - edge1

* cmp_en rises half way between two edges and the comparator decides soon after on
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

* kickback at out, at the decision and over the 2 us that follow
* The window ends before the stimulus steps again half way to the next edge, where
* out lags src by 1.3 mV through rdrive and cout.
let kick = v(out) - v(src)
meas tran edge6 when v(clk)=$&half fall=6
let kick_at = edge6 + delay_rise
let kick_from = edge6 - 0.1 * period
let kick_to = edge6 + 0.2 * period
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
* exist because the comparator is simulated as its schematic. The tail is the pair's
* common source, above the switch and the current source.
meas tran eval_at when v(xcmp.eval)=$&half rise=4
let mid_at = (eval_at + edge6 + delay_rise) / 2
let pair_vds = v(xcmp.xp) - v(xcmp.tail)
let pair_vds_n = v(xcmp.xn) - v(xcmp.tail)
let tail_current = @m.xcmp.xmt.msky130_fd_pr__nfet_01v8[id] + @m.xcmp.xmt2.msky130_fd_pr__nfet_01v8[id]
meas tran tail_v find v(xcmp.tail) at=$&mid_at
meas tran sink_v find v(xcmp.sink) at=$&mid_at
meas tran tail_a find tail_current at=$&mid_at
meas tran pair_vds_p find pair_vds at=$&mid_at
meas tran pair_vds_n_v find pair_vds_n at=$&mid_at
meas tran tail_vdsat find @m.xcmp.xmt.msky130_fd_pr__nfet_01v8[vdsat] at=$&mid_at
meas tran pair_vdsat_p find @m.xcmp.xm1a.msky130_fd_pr__nfet_01v8[vdsat] at=$&mid_at
meas tran pair_vdsat_n find @m.xcmp.xm2a.msky130_fd_pr__nfet_01v8[vdsat] at=$&mid_at
let tail_margin_mv = (sink_v - tail_vdsat) * 1e3
let pair_margin_mv = (pair_vds_p - pair_vdsat_p) * 1e3
if pair_vds_n_v - pair_vdsat_n < pair_vds_p - pair_vdsat_p
  let pair_margin_mv = (pair_vds_n_v - pair_vdsat_n) * 1e3
end
let tail_vds_mv = tail_v * 1e3
let tail_ua = tail_a * 1e6
let pair_vds_mv = pair_vds_p * 1e3
print tail_vds_mv tail_margin_mv tail_ua pair_vds_mv pair_margin_mv

* excursions beyond the rails over the whole run, carried into the next one
* A node missing from the saved vectors leaves above and below at their marks and
* stops the run, rather than keeping the previous node's figures.
let overshoot = -vdd
let undershoot = -vdd
foreach node $cmp_nodes
  let above = -1e9
  let below = -1e9
  let above = vecmax(v(xcmp.$node) - v(vdd))
  let below = -vecmin(v(xcmp.$node))
  if above < -1e8 or below < -1e8
    echo Error: node $node of the comparator not saved
    quit 1
  end
  if above > overshoot
    let overshoot = above
  end
  if below > undershoot
    let undershoot = below
  end
end
set overshoot_delay = "$&overshoot"
set undershoot_delay = "$&undershoot"

* first decisions as in the channel, cmp_en rising just after an edge of each polarity
alterparam mode = 2
reset
tran 1n 66u 0 20n
let half = mean(v(vdd)) / 2

* rising edge 5 enables, rising edge 6 disables, falling edge 6 enables again and
* falling edge 7 disables, and every decision is +vod
meas tran first_rise trig v(clk) val=$&half rise=5 targ v(cmp) val=$&half rise=1
meas tran first_fall trig v(clk) val=$&half fall=6 targ v(cmp) val=$&half rise=2
meas tran clear_rise trig v(cmp_en) val=$&half fall=1 targ v(cmp) val=$&half fall=1
meas tran clear_fall trig v(cmp_en) val=$&half fall=2 targ v(cmp) val=$&half fall=2
meas tran edge_rise when v(clk)=$&half rise=5
meas tran edge_fall when v(clk)=$&half fall=6
meas tran up_rise when v(cmp)=$&half rise=1
meas tran up_fall when v(cmp)=$&half rise=2
let halfper = (edge_fall - edge_rise) / 3
if up_rise < edge_rise or up_rise > edge_rise + halfper / 2
  echo Error: no decision within a quarter period of rising edge 5
  quit 1
end
if up_fall < edge_fall or up_fall > edge_fall + halfper / 2
  echo Error: no decision within a quarter period of falling edge 6
  quit 1
end
let first_rise_ns = first_rise * 1e9
let first_fall_ns = first_fall * 1e9
let clear_ns = clear_rise * 1e9
if clear_fall > clear_rise
  let clear_ns = clear_fall * 1e9
end
print first_rise_ns first_fall_ns clear_ns

let overshoot = $overshoot_delay
let undershoot = $undershoot_delay
foreach node $cmp_nodes
  let above = -1e9
  let below = -1e9
  let above = vecmax(v(xcmp.$node) - v(vdd))
  let below = -vecmin(v(xcmp.$node))
  if above < -1e8 or below < -1e8
    echo Error: node $node of the comparator not saved
    quit 1
  end
  if above > overshoot
    let overshoot = above
  end
  if below > undershoot
    let undershoot = below
  end
end
let overshoot_mv = overshoot * 1e3
let undershoot_mv = undershoot * 1e3
print overshoot_mv undershoot_mv
.endc

.end
