Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix
that was taken. Figures come from plain ngspice runs of the schematic unless stated.

Low corner stuck near 30 Hz at fast_hot
---------------------------------------

The first preamp cut could not bring its low corner below 27 Hz at ff and 70 C,
whatever the pseudo-resistor bias. The reset switch and its dummy had their x-side
diffusions drawn with full field-edge perimeter (about 42 um on each high-impedance
node). With the n-well on the low-impedance side those junctions sit at zero bias, so
their sidewall saturation current acts as a conductance of Is/UT, about 4e-11 S at
fast_hot, across C2. We split the switch into two halves on either side of the dummy,
so that every x diffusion lies between two gates and only its ends face the field
oxide. The floor dropped below 2 Hz and the corner at fast_hot is now set by vpr.

Tail reference noise at the input
---------------------------------

With the OTA sized from the tables, the preamp's noise at tt came out at 4.2 uVrms
against an estimate near 3.3 uVrms. The per-device breakdown of ``.noise`` showed the
1 uA reference that sets the tail (its nfet and the bias diode behind vbn) at
1.5 uVrms each. The mirror-loaded first stage converts about 3 % of tail current
noise into a differential signal, and the reference's 1/f was mirrored 16 times. We
enlarged the local reference devices and put a filter on the tail gate that is
bypassed in reset, which brought the preamp alone to 3.4 uVrms at tt.

Second stage input noise
------------------------

The second stage device was first a W = 3, L = 2 nfet. Its 1/f, divided only by the
first stage's gain of about 45, gave 1.0 uVrms at the input. It is now W = 20, L = 20,
the load's W/L at the same current, which also lines up the two first-stage drains.

Reset loop margin after the second stage change
------------------------------------------------

The larger second stage device lowered the reset loop's phase margin to 38 degrees at
ss and 0 C, because its gm fell and its gate capacitance rose. Raising the nulling
resistor from 20 to 41 kOhm moved the Miller zero into the left half-plane near the
loop's second pole and gave 62 degrees at the same corner. The reset loop with a 5 kOhm
electrode still had only 44 degrees at slow_cold after the later changes, and 51 kOhm
lifted it to 53 degrees there on the schematic. On the extracted core the same loop
gives 46.9 degrees at slow_cold (``stab_preamp`` in the sign-off run of the previous
landing), and 37.9 degrees at the crossing with low resistors and capacitors (see the
crossings).

Search residue of up to one step
--------------------------------

The plan expected the offset-binary DAC, I = (code - 31.5) x ILSB, to leave the output
within half a step of vmid. It does not. Keeping a bit while out is above vmid ends on
the highest code that still leaves out above vmid, so the residue lies between 0 and
+1 step whatever the DAC's offset. The half step only centres the trim range. On 24
fresh mismatch draws at fast_hot the search left +5.3 mV on average (design review,
case X2). The trim DAC now sinks half an LSB more from fb while rstb is low, so every
comparison sees out half a step higher, and the sink turns off when the release starts.
The code that the search leaves then puts out within half a step of the threshold.

Bias held near zero current at slow_cold
----------------------------------------

The first calibrate run at slow_cold ended on code 4 with the output 790 mV below vmid.
The bias had started in the startup bench, whose only load was a pair of mirror probes,
but in the channel it crept up from near zero current for 150 us. The filter capacitor
of the preamp's second-stage source (5 pF to vdd) sat on vbp through the reset bypass,
so the supply ramp lifted vbp with it and the core had to pull it down with nanoamperes.
The filter is now fed from a local lvt diode that takes 1 uA from vbn, and the bias
starts within the ramp at every corner. The startup bench now carries every block of the
channel as its load.

Trim DAC settling after the enable
----------------------------------

With W = 2, L = 20 units the DAC's reference node carried about 20 pF and its mid-scale
mirror switched on only 100 us after the ramp, so the first trials at tt were taken
while the output still drifted by 200 mV. The units, diodes and mirror devices are now
at a quarter of that gate area. The reference settles about 30 us after the ramp. The
worst DNL over eight mismatch instances rose from 0.20 to 0.44 LSB (plain ngspice at
tt), still inside the half-LSB nonlinearity budget.

Operating point at slow_cold with gmin 1e-15
--------------------------------------------

At slow_cold the pseudo-resistors approach 1e16 Ohm and the operating point with gmin
1e-15 fails, after which ngspice silently falls back to a transient operating point with
the preamp far from vmid. The small-signal benches solve their operating point with gmin
1e-12. The ac bench takes the low corner at gmin 1e-15 only where that operating point
agrees with the first, and otherwise reports the gmin 1e-12 figure, which is an upper
bound because gmin only adds conductance. signoff still notes the failed attempt as an
operating point reached by the transient fallback.

Slow supply ramp in transient
-----------------------------

The first calibrate runs spent 150 s on the first 5 us, while the supply ramp was below
1 V, at 25 Newton iterations a time point. vntol of 1e-6 V is what held them there, on
nodes close to zero. With vntol at 1e-5 V, still far below reltol times any working
node voltage, the whole 380 us run takes about 20 s.

Trimmed output moved by the frozen source noise
-----------------------------------------------

The first channel opened both reset switches in one logic edge. With the two 20 kOhm
sources' thermal noise added to the calibrate deck as seeded random sources, each
island froze the charge that the noise had left on C1 at that instant, and C2 turned
it into tens of millivolts at out. Over 16 seeds at tt the mean error after done had a
sigma of 37 mV and 6 seeds were over 50 mV. The noiseless runs had all passed. The
switch gates now ramp up slowly under a replica of the switch and are snapped off by
done. Over the same seeds the sigma fell to 9.5 mV with no seed over 50 mV
(``sweeps/calibrate_runs.py``, see the preamp note).

Gate ramp sped up by the replica's DIBL
---------------------------------------

The first replica was one W = 5, L = 0.15 pfet with 0.6 V across it. DIBL made it draw
3.5 to 9 times UT/R of the switch it copies, and more the further the switch went into
subthreshold, so the ramp ran at five times the intended rate above 1 MOhm. A stack of
two devices keeps the upper one at a few UT of drain voltage, as the switch is, and
draws 1.0 to 1.4 times UT/R at every corner (DC sweeps of the kit's models at tt,
slow_cold and fast_hot).

Snap device leakage at fast_hot
-------------------------------

With the snap pfet and the pull-down nfet at L = 0.15, the snap device's off current at
ff and 70 C charged the gate faster than the replica did once the switch passed about
1 MOhm, and the gate ran to 1.4 V within microseconds. Both devices are now L = 0.5.

Mirror ratio of narrow devices
------------------------------

A W = 0.42 diode mirrored into one W = 2.1 output gave about a tenth of the expected
charge current of the gate ramp, because the kit's narrow devices have their own
threshold. The output is now repeated units of the diode's own size. Small mirror
gates then spread the ramp rate under mismatch, so the mirrors are W = 2, L = 2, with
the timing capacitor at eight units (1.65 pF) and the replica at 1.8 times the feedback
switch's width, so that the same ramp rate needs a larger charge current.

Island junctions of the drawn switch
------------------------------------

The first drawn core kept the off dummy between the two switch fingers. Magic gave
the dummy, whose source and drain are both the island, the island diffusion a second
time, and the extracted low corner at fast_hot came out at 25.6 Hz against 2.8 Hz for
the schematic. The dummy had no job left once the switches fade out slowly, so both
fingers now share one island diffusion between their gates and the dummy is gone from
the schematic and the layout. The extracted low corner at fast_hot is 2.75 Hz
(``signoff sim signoff/mekspikefront.toml ac --corner fast_hot``).

Ramp coupling into the bias filter nodes
----------------------------------------

On the first extracted core the noiseless trimmed output sat at +53 to +117 mV at
every corner, where the schematic gave -16 to +8 mV. Removing groups of extracted
coupling capacitances found the cause: 4.5 fF from the switch gate line to the tail's
filtered gate (vtf) moved the output by +82 mV, and 0.42 fF to the second stage's
filtered gate (vbpf) by -7 mV. Both nodes sit behind an off pfet for seconds, so the
charge that the ramp and the snap put on them after the islands freeze shifts the
OTA's offset, which reaches out about 2000 times larger. The timing capacitor now sits
behind a met4 vss line away from the tail filter, and cs and vdd metal shield the gate
line where it crosses. The couplings fell to 0.28 and 0.23 fF.

Second operating point of the CMRR deck
---------------------------------------

The CMRR deck runs two ``.ac`` analyses, and the second one's operating point started from
the first one's solution. In one sample of the 32-sample mismatch run at tt it settled on
a railed output, and the deck printed 160 dB. A ``reset`` before the common-mode run makes
both operating points take the same path, and that sample now gives 60.7 dB.

Tail probe of the ac deck on the schematic
------------------------------------------

The ``ac`` deck read the tail node by its extracted name (``xota_cs``), so a
``--schematic`` run of it failed, where the node is ``xota.cs``. The OTA now brings
``cs`` out as a port, and the deck reads ``xch.xpre.cs`` in both views.

Tight tolerances on the extracted core
--------------------------------------

With reltol 1e-4, abstol 1e-15 and chgtol 1e-17, the calibrate deck on the extracted core
stops at 65 us, before the search, with a time step too small at the clock source. No
milder setting has been tried on it. The tolerance arm of ``make noise-convergence``
therefore runs on the schematic, where seed 3 moved by 0.01 mV.

Supply and 1 kHz runs in the ac and cmrr decks
----------------------------------------------

The first supply-rejection run in the ``ac`` deck came right after the main sweep, and
the low-corner measures that followed looked for ``gain`` in the new plot, where it did
not exist. The supply run now follows the low corner at gmin 1e-12, and the gains it
needs are carried across as strings. A sweep of ``ac lin 2 50 1k`` also gave a single
data row in ngspice, so both decks now sweep ``lin 117 40 1200`` and take 50 Hz and
1 kHz with ``meas ... find ... at``.

Parallel make in the stock flow
-------------------------------

``make -j2`` on the flow's stages stopped with no rule for ``2_1_floorplan.sdc``. The
flow script now runs the stages one after another and gives OpenROAD its two threads
through ``NUM_CORES``. The flow also reads the clock period for ABC from the SDC as
picoseconds, while ours is in nanoseconds, so ``ABC_CLOCK_PERIOD_IN_PS`` is set.

Poly contacts of the platform's delay buffer
--------------------------------------------

Magic's DRC of the flow's first GDS gave 22 licon.8a boxes (poly around a poly contact
under 0.08 um on one side), two in each of the 11 ``clkdlybuf4s15_1`` hold buffers, at
0.55 um and 3.245 um across and 1.075 um up the cell. The flow merges the cells from the
platform's copy of the library GDS, and that copy of ``clkdlybuf4s15_1`` (and of
``dlygate4sd3_1``) draws the contacts with 0.07 um of poly; the kit's copy of the same
cells passes. The flow's configuration now sets ``GDS_FILES`` to the kit's library
GDS, Magic's DRC of the routed GDS runs in the ``flow`` bench, and its boxes count as
violations: 0 after the change.

Switch replica inside the release transient
-------------------------------------------

The model's release deck first read the feedback switch's resistance at done from a
replica inside the transient, with 1 mV across it. Its current changed sign from one
time point to the next by a few hundred picoamperes, also with the gate at vdd, which is
solver residue and more than the switch conducts near done. The deck now takes the gate
and pre voltages at done from the transient and solves the replica alone in an
operating point (81 MOhm at a gate of 0.72 V in the model bench at tt). The replica's
lines are copied from the switch in the preamp's netlist, so it follows any resize.

Half-step sink counted twice in the model's search
--------------------------------------------------

The model bench takes the channel's offset at code 32 in reset, where the trim DAC's
half-step sink is already on, and its search model then added the half step again. Its
printed code and residue therefore described a channel half a step higher than the one
simulated. The bench now takes the half step out of the reset offset before the search,
and the spike record uses the same offset.

Window share of the frozen noise
--------------------------------

The first calculation of the noise frozen at the release subtracted the band below
1/(2 pi 190 us) from the island's sample, as if the 190 us mean after done averaged it
away. The sample holds only noise from before done and the mean only noise from after
it, so for white noise their variances add. The model now integrates the input noise
density against the difference of the two responses, which adds the window's share and
cancels only what is slower than the window. On the same fitted parameters at tt
(model bench) the sources' term rose from 6.45 to 7.08 mVrms and the OTA's from 5.00 to
5.57 mVrms.

Floating pseudo-resistor wells
------------------------------

Each side's two pseudo-resistors first shared one n-well on their middle node
(``midp``, ``midn``), and nothing drove it. The well's junction to the substrate leaks a
few fA, while the pseudo-resistor carries about 1 fA in its linear range, so the well
and with it the island settled below their reference. The sides' difference in leakage
reaches out 20 times larger. With the feedback side's leakage 20 % above the electrode
side's, the leakage bench on that netlist gave a drift of 0.89, 0.0047 and 93.3 mV at
tt, slow_cold and fast_hot (extracted core). Each pseudo-resistor now has its own well
on its side's reference (vmid on the electrode side, prefb on the feedback side), so no
well floats (design review, case X1). XPR1's well spent a while on vmid on both sides
(next two entries). The drift with the present wells is in the results table, figure
``leakage.drift_mv``.

Feedback well on pre
--------------------

The first fix put both wells of each side on that side's reference. On the feedback side
that is prefb, which the channel joins to pre, so XPR1's island junction sat in a well
that follows pre, and a large input swing can forward bias it. XPR1's well went to
vmid, where the loop holds the island. Neither arrangement changed the recovery bench's
shift of out 30 ms after the burst at fast_hot much: 20.65 mV with the floating wells,
18.6 mV with both wells on the reference (extracted core), and the present figure is in
the results table (``recovery.shift_30ms_mv``). At fast_hot that shift is gone 1 s after
the burst (``recovery.shift_1s_mv``). The move to vmid gave the feedback island a
junction path to vmid and was taken back (next entry).

Feedback island's junction on vmid
----------------------------------

With XPR1's well on vmid on both sides, the feedback island had two DC paths of about
the same conductance, its pseudo-resistors and switch diffusion to pre and XPR1's
junctions to vmid. The loop holds the island at vmid plus the OTA's offset, so once the
switches were off pre settled near twice the offset that the search had trimmed in
reset. The walk takes C2/G, 82 ms at fast_hot and seconds at tt, so no calibrate run
showed it, and the leakage bench of that time could not see it either, because it
compared two recording points with its well diodes on driven nodes. It read 0.00 mV
(design review, Review of the fourth landing, Y1). The leakage bench now compares the
settled recording point with the reset point at the same code over 8 mismatch samples at
each corner. On the extracted core with that wiring the drift reached -9.7, -8.6 and
-18.2 mV at tt, slow_cold and fast_hot, over the 10 mV of the leakage row at fast_hot.
XPR1's well is now on its side's reference, prefb on the feedback side, in the schematic
and the layout, and the drift is at most 0.26, 0.32 and 0.27 mV on the same samples. The
feedback island's junctions now sit in wells that follow pre, which a large negative
swing of pre can forward bias. The recovery bench's shift of out 30 ms after its burst
rose from 18.5 to 135.5 mV at fast_hot (extracted core, both from the same command), and
it is still gone 1 s after the burst. That row is reported only. The 18.6 mV that the
entry above gives for both wells on the reference is not reproduced by the present core.

False recording points of the leakage bench
-------------------------------------------

With the feedback island's junction on vmid, two of the eight mismatch samples at tt
found no recording point. Gmin and source stepping failed, and ngspice's transient
fallback left the electrode island 14 and 387 mV below vmid, which passed the bench's
400 mV bound on the islands and gave drifts of -157 and -862 mV. Every good point held
every island within 0.9 mV of its reference, so the bound is now 10 mV, and such a
sample fails the run.

Ramp rate and the switch at the snap
------------------------------------

With the 50 us release and the gate ramp at its former rate (ramp 1:1), the feedback
switch was at 78.6, 52.1 and 136.5 MOhm at the snap at tt, slow_cold and fast_hot, and
the mean error after trim was -15.2, -19.9 and -11.4 mV. Doubling the rate (1:2) gave
226, 137 and 477 MOhm but -28.9, -25.2 and -154.7 mV, and tripling it (1:3) gave 521,
262 and 1264 MOhm and -127, -35.6 and -635 mV. The faster the ramp, the further the
trimmed output fell below vmid, by far more than the 50 mV limit at fast_hot. We have not
separated the cause of that shift. We kept the 1:1 rate, so the 100 MOhm aim stays open
at tt and slow_cold. Each figure comes from a single calibrate run on the extracted core
with the sources' noise and without mismatch, so the means carry that run's noise.

Operating point of one CMRR sample
----------------------------------

With the wells on their references, mismatch sample 2 of the ``cmrr`` bench at tt gave
40.2 dB, with a differential gain of 2.3e-4 instead of about 1930. Newton failed at
gmin 1e-12 in record mode, also when started from the reset state's solution, and
ngspice's transient fallback stopped with both islands about 0.27 V below vmid and out
railed low. At gmin 1e-13 or 1e-11 the same sample converges with the islands at vmid
and gives 60.3 dB. The deck now tries gmin 1e-12, 1e-13 and 1e-11 in turn, keeps the
first operating point that holds both islands within 50 mV of vmid, and stops with an
error if none does.

Forced steps of the sources' noise after done
---------------------------------------------

The calibrate deck ran the sources' noise to the end of its 360 us transient, so the
two trrandom sources forced a time point every 50 ns through the 190 us after done,
where the islands are already frozen. Gating the noise by multiplying each unit source
by a pulse that falls to zero does not remove those points: in a small deck of one
trrandom source with a 50 ns step over 200 us, the run had 16959 time points with the
source ungated, 16985 with its output multiplied by a gate that fell to zero at 50 us,
16959 with the gate at zero throughout, and 208 without the source. ngspice schedules the next breakpoint of a trrandom source at every step
for as long as the source exists, whatever its output drives. The deck now halts the
transient at ``noise_end``, turns both unit sources into a PWL at zero with
``alter @vunitp[pwl]``, and resumes. The same small deck then had 3752 time points, with
the values before the halt equal to the ungated run's. The first try resumed without
``delete all``, and the halt condition (time above ``noise_end``) stopped the run again
at the next point. The nominal calibrate run at tt on the extracted core fell from 28654
to 9724 time points (signoff sim, before and after).

Comparator tail pumped above the supply
---------------------------------------

The comparator precharged its tail node to vdd and then switched the gate of its
W = 0.42, L = 16 tail device from 0 to vdd while the tail floated. The channel charge of
that long gate lifted the tail to 0.72, 0.60 and 0.74 V above vdd at tt, slow_cold and
fast_hot (``comparator_offset``, ``overshoot_mv``, on the previous netlist), and with it
xp and xn, so the precharge devices' drains forward biased into
their well at every decision (design review, Review of the fourth landing, Y2). The tail
is now a current source of two small devices on vbn behind a short switch, and nothing
precharges it.

Pair drains lifted by the pair's own channel
--------------------------------------------

With the tail precharge gone but the switch still closing at the end of the precharge,
xp and xn still rose to 0.57 V above vdd at tt. Between decisions the pair's sources
float up to about vmid - Vt. When the switch closed, the tail fell by about 0.4 V while
xp and xn floated, and the pair's channel took part of its charge from its drains (the
kit's models give the drain 40 % of the channel charge in saturation). The tail now runs
from the start of the precharge until the latch has decided, so the channel forms while
the precharge devices hold the drains. At cmp_en the tail needs some tens of ns to
settle, so the latch waits for a late copy of cmp_en as well.

Logic nodes beyond the rails
----------------------------

Once the analog nodes stayed within the supply, the comparator's logic did not. On
minimum gates at L = 0.3 with fan-out one, the fast edges coupled through gate-drain
capacitance onto the next net (doneb, steady, tailon and q by 110 to 190 mV), and the
nodes inside series stacks took the channel charge of the device that turned off last
(up to 340 mV above vdd between the set-reset latch's pfets, 240 mV below vss in the edge
detector's nand). The landed comparator showed the same excursions below its tail's. A
longer L for every logic device made it worse, up to 510 mV, because the channel part of
the gate-drain capacitance grows with L. Every logic net and series node now carries a
2 x 2 um MIM load (3 x 3 on q and qb, larger on clkg, eval and tailon), the latch's
series pfets went from W = 2.52 and 1.68 to 0.84, a keeper holds the node between XRSP2
and XRSP3 while qb is high, an equalizer ties lp to ln during the precharge, and eval
rises over about a nanosecond. These figures come from plain ngspice runs of the
comparator alone with 1 mV across its inputs.

Tail mirror kicking the shared bias
-----------------------------------

The first current-source tail used two W = 2, L = 4 units on vbn, the gain stage's size.
Their drain falls to vss whenever the switch opens, so the gate charge changes at every
strobe, and in a plain ngspice run of the schematic channel in reset at tt vbn moved by
3.4 mV and out by 2.2 mV at every decision, close to the decision itself. The tail now
uses two W = 1, L = 1 devices, which carry about the unit's current with an eighth of its
gate area, and the same run gives 0.4 mV on vbn and 0.3 mV on out.

Kick window of the comparator bench
-----------------------------------

The comparator bench took its largest kick over the 0.45 period after falling edge 6,
and that window held the next step of its own stimulus, where out lags src by 1.3 mV
through 50 kOhm and 2 pF. The figure could therefore never read below 1.3 mV. The window
now ends 2 us after the edge.

Logic library rebuilt under running samples
-------------------------------------------

Three fast_hot samples of the fresh-draw run started while ``make plots`` was rebuilding
``build/rtl/cal_sar_cosim.so``, which depends on the Makefile and had just gone stale
with a Makefile edit. d_cosim could not load the library, the three runs printed no
trimmed error, and signoff counted them as failed. They were run again alone with the
same seed. Long sweeps now start only once ``make rtl layout`` is up to date, and no make
target is started beside them.

Reset loop margin with the input pads
-------------------------------------

``stab_preamp`` drove each input from 20 kOhm alone, without the 5 pF pad that the
channel fixture carries. With the pads the reset loop's margin fell from 80.2, 77.1 and
76.1 degrees to 59.6, 69.1 and 54.6 degrees at tt, slow_cold and fast_hot (extracted
core), below the 60-degree stretch. In reset the island sees the source and its pad
through C1, and their pole sits beside the loop's crossover. The bench now carries the
pads. Four changes were tried on the extracted netlist before the layout was redrawn.

- A feedback switch of twice the width lowered the margin to 57.3 degrees at tt and
  53.7 at fast_hot, because the crossover rose with the loop's gain.
- A nulling resistor of 30, 75 or 100 kOhm instead of 51 lowered it at tt and fast_hot
  in every case.
- A second capacitor with its own 150 to 300 kOhm to pre in reset gave up to 76 and 71
  degrees at tt and fast_hot, but 57 to 58 degrees at the crossing ss, 1.62 V, 0 C with
  low resistors and capacitors, and lower margins with 5 kOhm sources.
- A second Miller capacitor beside Cc in reset, switched on the nz side, gave 62 to
  64 degrees at fast_hot for 56 to 112 units, and at least 63.9 at every crossing. A pfet switch on ``run``
  with its well on vdd lost most of the gain at slow_cold to its body effect, so the
  switch is a pair of nfets on ``rst``.

The last is built. The margin with the pads and its run are in the results table.

Charge of the reset compensation switch
---------------------------------------

The first switch of the reset capacitor had no dummies. In noiseless calibrate runs at
tt the trimmed output moved from -2.99 to -7.07 mV on the schematic and from -1.02 to
-6.80 mV on the extracted core, with the same code and the same switch resistance at
done. With an ideal switch it stayed at -2.97 mV, so the nfets' charge and gate edge,
which reach ``pre`` as the release starts, were the cause. Half-width dummies on both
sides, gated by ``run``, brought the schematic back to within 0.06 mV at every corner. The
drawn core then read +0.40 mV, because the ``run`` line passed 2.2 um from Cc's ``nz``
plates along the whole field (3.2 fF against 0.2 fF from ``rst``). A vss line between
them gives -1.36 mV, 0.34 mV from the core without the reset capacitor.
