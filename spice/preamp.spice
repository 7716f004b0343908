* mekspikefront preamp: capacitive-feedback stage, gain C1/C2 = 100

* one input side: C1 in, C2 and pseudo-resistors from x to ref
* Both sides use this cell, so their capacitors and leakage match.
.subckt preamp_side in x ref vpr mid

* input capacitor, top plate on the OTA side
XC1 x in sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100    $ 100 units, 20.6 pF

* feedback capacitor
XC2 x ref sky130_fd_pr__cap_mim_m3_1 W=10 L=10          $ one unit, 206 fF

* pseudo-resistor
* The two devices meet at their sources, with their gates on vpr in deep subthreshold.
* Each has its own n-well, and both wells sit on ref, so every junction of the island
* returns to its own reference. A junction from the feedback island to vmid would give
* the OTA's offset a DC gain near two once the island settles, away from the trimmed point.
* On the feedback side ref is prefb, which follows pre, so a large negative swing of pre
* forward biases XPR1's island junction, as it does the switch's island diffusion.
XPR1 x vpr mid ref sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ narrow and long for the most Ohm per area
XPR2 ref vpr mid ref sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends preamp_side

* bias gate filter: an off pfet (gate, source and well on in, far above 1e11 Ohm) into
* 5 pF to vdd, a corner well below 1 Hz, bypassed by a switch while run is low (reset).
* Every junction on out has its well on in, so no leakage current pulls out away.
.subckt preamp_filter vdd in out run
XR out in in in sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ Vsg = 0, subthreshold only
XS out run in in sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum switch, 13 uV of charge on 5 pF
XC out vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=24                                    $ 4.9 pF to vdd, so the gate holds its Vsg when vdd moves
.ends preamp_filter

* two-stage Miller OTA, inp non-inverting
.subckt preamp_ota vdd vss inp inn vbn vbp run rst out cs
* vbp is unused; the port keeps the common bias interface. cs, the tail node, is
* brought out so that benches probe it by one name on the schematic and the extraction.

* OTA tail bias, 1 uA from vbn into an lvt diode
XTN vtail vbn vss vss sky130_fd_pr__nfet_01v8 W=7 L=20 ad=2.03 as=2.03 pd=14.58 ps=14.58              $ 1 uA from vbn at 17 times the unit area, for 1/f
XTD vtail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ gm/ID 15 at 1 uA, L=4, table

* tail gate filter
* The first stage turns about 3 % of any tail current noise into a differential signal, and
* the reference's 1/f mirrored 16 times gave 1.7 uVrms at the input. The filter takes it
* out while recording. In reset it is bypassed, so the bias settles at power-up and the
* tail current is the same in both modes.
XFT vdd vtail vtf run preamp_filter
XT cs vtf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 16 uA, Vsd,sat near 0.1 V for slow_cold headroom

* OTA input pair, 8 uA a side
* Area and length follow from the pair's 1/f and thermal noise and the load's share
* (equations 7 to 11 of the four-channel regeneration paper, section 3.2) evaluated on the
* gm/ID tables by sizing/preamp_noise.py: W = 2000, L = 1 reaches gm/ID 20.8 and 167 uS
* with 4 pF on each input (noise gain 1.21), and the OTA gives about 2 uVrms from 10 Hz
* to 10 kHz. A longer L1 raises the load's 1/f share as (L1/L5)^2, a shorter one drops the
* pair's gm/gds and with it the open-loop gain.
XM1A d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58   $ inverting side, 4 x 500/1
XM1B d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58
XM1C d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58
XM1D d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58
XM2A d2 inp cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58   $ electrode side, matched to XM1
XM2B d2 inp cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58
XM2C d2 inp cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58
XM2D d2 inp cs cs sky130_fd_pr__pfet_01v8_lvt W=500 L=1 ad=145 as=145 pd=1000.58 ps=1000.58

* NMOS mirror load
* Three W = 60, L = 20 devices in series act as one 60/60 device: L5/L1 = 60 cuts the load's
* 1/f share to about a quarter of the OTA's noise (equation 10), and Vgs stays near 0.8 V at tt,
* which leaves the pair about 0.2 V of Vsd at slow_cold.
XM3A d1 d1 n3a vss sky130_fd_pr__nfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM3B n3a d1 n3b vss sky130_fd_pr__nfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM3C n3b d1 vss vss sky130_fd_pr__nfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4A d2 d1 n4a vss sky130_fd_pr__nfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4B n4a d1 n4b vss sky130_fd_pr__nfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4C n4b d1 vss vss sky130_fd_pr__nfet_01v8 W=60 L=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* second stage, 8 uA
* Current noise of XM7 reaches the input divided only by gm6 times the first stage's gain,
* so its gate gets the same filter as the tail, bypassed in reset. A local diode fed from
* vbn drives the filter, which keeps its 5 pF off vbp: hung on vbp it held the bias core
* near zero current for 150 us at slow_cold. The diode and XM7 are lvt, so that the
* bypass switch still turns on at slow_cold.
XGN vgd vbn vss vss sky130_fd_pr__nfet_01v8 W=7 L=20 ad=2.03 as=2.03 pd=14.58 ps=14.58            $ 1 uA from vbn, as XTN
XGD vgd vgd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ lvt, so vgd stays near 1 V at slow_cold
XFG vdd vgd vbpf run preamp_filter
XM6 out d2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ load's W/L and current, so d2 sits at d1; large area keeps its 1/f off the input
XM7 out vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 8 times XGD

* Miller compensation with nulling resistor
XCC d2 nz sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=60                        $ 12.4 pF, GBW about 2.1 MHz with 167 uS
XRZ nz out vss sky130_fd_pr__res_high_po W=0.35 L=50                      $ about 51 kOhm, above 1/gm6, so the zero sits in the left half-plane near the reset loop's second pole

* reset compensation
* In reset the loop closes through the switch onto the island, which sees the source and
* its pad through C1, and their pole near 1.6 MHz sits beside the reset loop's crossover.
* A second Miller capacitor joins Cc while rst is high and moves the zero 2.4 times lower.
* Above the zero the gain rests on Rz, so the crossover stays and the zero adds lead. The
* switch is on the nz side, and in recording the capacitor floats on d2 behind it.
XCCR d2 ccr sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=84                      $ 17.3 pF, 1.4 times Cc; 28 more units gain under a degree
XSCRA ccr rst nz vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=0.72 as=0.72 pd=4.36 ps=4.36    $ a few kOhm against Rz; ccr shared in the middle, for little leakage
XSCRB ccr rst nz vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=0.72 as=1.44 pd=4.36 ps=8.72

* The switch's channel charge and gate edge reach pre at the start of the release, as the
* feedback switch begins to fade, and moved the trimmed output by -4.1 mV at tt. A dummy
* of half its width on each side, gated by run, takes that charge back.
XSDN nz run nz vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.44 as=0.72 pd=8.72 ps=4.36
XSDC ccr run ccr vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72

.ends preamp_ota

.subckt preamp vdd vss inp inn vmid vpr rstb done vbn vbp pre prefb
* pre is the OTA output, prefb the far end of the reference side's feedback. The channel
* joins them; the stability bench opens the loop between them.

* logic inputs
XIR1P rst rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIR1N rst rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIR2P run rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIR2N run rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIR3P runb run vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIR3N runb run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIDP doneb done vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIDN doneb done vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch gate ramp
* Once rstb rises, a replica of the switch, with its source on vmid and its gate on swg,
* draws a current proportional to the switch's own conductance, and the mirrors return
* it as the charge current of swg. The replica is a stack of two devices, so its upper
* device works at a few UT of drain voltage like the switch itself. A single device at
* 0.6 V drew 3.5 to 9 times UT/R through DIBL and sped the ramp up as it went; the stack
* draws 1.0 to 1.4 times UT/R at every corner. The switch resistance therefore rises by a
* nearly fixed share of one e-fold per R times C2, 0.21 to 0.29 over the release at tt.
* The bias filters open one inverter before the ramp starts.
* done snaps the gate to vdd and freezes both islands. rstb low pulls the gate down at once.
XGPD swg rst vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ closes the switches within nanoseconds; long, for little leakage at fast_hot
XGSN swg doneb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ snap at done; at L = 0.15 its leakage outran the ramp at fast_hot
XRRA1 rs swg vmid vmid sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ replica stack, 1.8 times the feedback switch width in two fingers
XRRA2 rs swg vmid vmid sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRRB1 rp swg rs vmid sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRRB2 rp swg rs vmid sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRE rp run rd vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ replica off in reset
XRN rd rd vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ 4 um2 gates keep the ramp rate within 10 % over mismatch
XRM pd rd vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPD pd pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPM1 ch pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ three units of the diode, three times the replica current
XRPM2 ch pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPM3 ch pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPE swg runb ch vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ charge path off in reset
XCG1 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                          $ eight units, 1.65 pF, the ramp's timing capacitor
XCG2 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCG3 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCG4 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCG5 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCG6 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCG7 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCG8 swg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* electrode side to vmid, reference side across the feedback path
XSIDEP inp xp vmid vpr midp preamp_side
XSIDEN inn xn prefb vpr midn preamp_side

* reset switches
* Short channel with the n-well on the low-impedance side keeps Ron low at slow_cold,
* where Vsg is only vmid. Each switch is two fingers around one shared island diffusion,
* which meets the field only at its ends, so its sidewall leakage does not set the low
* corner at fast_hot. The switches fade out slowly, so their channel charge leaves while
* the islands are still joined to their references and no dummy is needed.
* While the gate ramps, each switch couples charge into its island. The feedback island
* sheds part of it through its switch into pre, the electrode island keeps all of it, and
* the preamp amplifies the difference by C1/C2. The electrode switch is therefore a little
* narrower than the feedback switch. Its width was set on the extracted core from noisy,
* mismatch-free calibrate runs at 1.25, 1.55, 1.85 and 2.3 um a finger, which moved the
* mean after trim by about 15 mV per um at every corner, to put the three corners' means
* within a few mV of vmid.
XSWNA xn swg prefb prefb sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.45 as=0.9 pd=2.86 ps=5.72     $ feedback switch, Ron 5.4 kOhm at tt
XSWNB xn swg prefb prefb sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.45 as=0.9 pd=2.86 ps=5.72     $ half the shared island diffusion each
XSWPA xp swg vmid vmid sky130_fd_pr__pfet_01v8 W=2.3 L=0.15 ad=0.414 as=0.828 pd=2.66 ps=5.32   $ electrode switch, balances the islands' ramp charge
XSWPB xp swg vmid vmid sky130_fd_pr__pfet_01v8 W=2.3 L=0.15 ad=0.414 as=0.828 pd=2.66 ps=5.32

XOTA vdd vss xp xn vbn vbp run rst pre cs preamp_ota

.ends preamp
