* comparator: StrongARM latch behind matched input filters, cmp = 1 when out > vmid

.subckt comparator vdd vss out vmid clk cmp_en cmp

* Logic runs at L = 0.3. At L = 0.15 the reset current was 160 nA at fast_hot,
* all of it leakage, against 2.5 nA now.

* enable input
XIENP enb cmp_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIENN enb cmp_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEN2P en enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN2N en enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock delay line, four slow stages and two squaring inverters
* Each slow stage charges a MIM load through a long device, so the line delays clk
* by some tens of ns. The latch precharges while clk and its delayed copy differ,
* which makes a short precharge after every clock edge.
XDL1P cd1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL1N cd1 clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC1 cd1 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XDL2P cd2 cd1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL2N cd2 cd1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 cd2 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XDL3P cd3 cd2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL3N cd3 cd2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC3 cd3 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XDL4P cd4 cd3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL4N cd4 cd3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC4 cd4 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XDL5P cd5 cd4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL5N cd5 cd4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL6P clkd cd5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL6N clkd cd5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* edge detect, steady = clk xnor clkd
XEGN1 eg_nand clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGN2 eg_nand clkd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGN3 eg_nand clk eg_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGN4 eg_n1 clkd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGO1 eg_p1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEGO2 eg_nor clkd eg_p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEGO3 eg_nor clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGO4 eg_nor clkd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGIP eg_or eg_nor vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGIN eg_or eg_nor vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS1 steady eg_nand vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS2 steady eg_or vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS3 steady eg_nand eg_s1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS4 eg_s1 eg_or vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge after each clock edge or while cmp_en is low
XNEVP1 evalb steady vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEVP2 evalb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEVN1 evalb steady nev_n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEVN2 nev_n en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEVP eval evalb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEVN eval evalb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input filters, 500 kOhm and 1 pF a side
* The input pair draws its channel charge from these capacitors, as a common-mode
* step on both gates, and out sees that charge only through 500 kOhm. The filters
* have a 0.5 us time constant, well inside the 5 us from a trim step to the next
* decision.
XRA1 out g1_r1 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRA2 g1_r1 g1_r2 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRA3 g1_r2 g1_r3 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRA4 g1_r3 g1_r4 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRA5 g1_r4 g1 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRB1 vmid g2_r1 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRB2 g2_r1 g2_r2 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRB3 g2_r2 g2_r3 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRB4 g2_r3 g2_r4 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XRB5 g2_r4 g2 vss sky130_fd_pr__res_high_po W=0.35 L=98.8
XCA g1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCB g2 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* input pair, four units a side, 32 um2 a side for 1.4 mV offset sigma (tt_mm)
XM1A xp g1 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B xp g1 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1C xp g1 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1D xp g1 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2A xn g2 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B xn g2 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2C xn g2 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2D xn g2 tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, about 2 uA while evaluating
* The long device keeps the input pair near weak inversion, which keeps its channel
* charge small. L stays below 20 because the nfet at L = 20 stalled the ss transient.
XMT tail tailon vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair
* Four times the area here moved the offsets of the mismatch samples by 0.4 mV at
* most, so the pair stays small and fast.
XM3 lp ln xp vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ln lp xn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 lp ln vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 ln lp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge, tail included so that every evaluation starts from the same state
XP1 lp eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 ln eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 xp eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 xn eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 tail eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters, the only load on lp and ln
* A gate input that depends on the latch state made the trip point follow the
* previous decision, so lp and ln see one inverter each and nothing else.
XIBPP lpb lp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBPN lpb lp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBNP lnb ln vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBNN lnb ln vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision detect, done = lpb xor lnb
* The tail is cut once lp and ln have parted. Left on, it drains the input pair into
* full inversion, whose charge returns onto the gates at the next precharge.
XXAP1 x1 lpb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXAP2 x1 lnb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXAN1 x1 lpb xa_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXAN2 xa_n lnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXOP1 xo_p lpb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXOP2 x2 lnb xo_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXON1 x2 lpb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXON2 x2 lnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXIP y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXIN y2 x2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXBP1 doneb x1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXBP2 doneb y2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXBN1 doneb x1 xb_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXBN2 xb_n y2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail on while evaluating and not done
XTAP1 tailb eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP2 tailb doneb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAN1 tailb eval ta_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAN2 ta_n doneb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIP tailon tailb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIN tailon tailb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, cleared while cmp_en is low
XRSP1 rs_p1 lnb vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.3 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRSP2 rs_p2 qb rs_p1 vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.3 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRSP3 q enb rs_p2 vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.3 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRSN1 q lnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN3 q enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSP1 ss_p lpb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSSP2 qb q ss_p vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSSN1 qb lpb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSN2 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XOUTP cmp qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOUTN cmp qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
