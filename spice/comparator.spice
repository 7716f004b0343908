* comparator: StrongARM latch behind matched input filters, cmp = 1 when out > vmid

.subckt comparator vdd vss out vmid clk cmp_en vbn vbp cmp
* vbp is unused; the port keeps the common bias interface

* Logic runs at L = 0.3. At L = 0.15 the reset current was 160 nA at fast_hot,
* all of it leakage, against 2.5 nA now. Each logic net and each series node carries
* a small MIM load at the end of the cell, because on bare minimum gates the fast
* edges coupled through gate-drain and channel charge up to 340 mV beyond the rails.

* enable input
XIENP enb cmp_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIENN enb cmp_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEN2P en enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN2N en enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock delay line, four slow stages and two squaring inverters
* Each slow stage charges a MIM load through a long device, so the line delays the
* gated clock clkg by some tens of ns. The latch precharges while clkg and its
* delayed copy differ, which makes a short precharge after every clock edge.
XDL1P cd1 clkg vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL1N cd1 clkg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* edge detect, steady = clkg xnor clkd
XEGN1 eg_nand clkg vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGN2 eg_nand clkd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGN3 eg_nand clkg eg_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGN4 eg_n1 clkd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGO1 eg_p1 clkg vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEGO2 eg_nor clkd eg_p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEGO3 eg_nor clkg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGO4 eg_nor clkd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGIP eg_or eg_nor vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGIN eg_or eg_nor vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS1 steady eg_nand vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS2 steady eg_or vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS3 steady eg_nand eg_s1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGS4 eg_s1 eg_or vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge after each clock edge, or while cmp_en or its late copy en_late is low
* steady sits in the middle of the stack. It is the input that switches at every
* strobe, and there its turn-off always leaves the node above connected to evalb.
XNEVP1 evalb steady vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEVP2 evalb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEVN1 evalb en nev_n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEVN2 nev_n steady nev_n2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* A weak pull-up and a 50 fF load let eval rise over about a nanosecond, so the
* precharge devices return most of their channel charge to vdd rather than to lp.
XIEVP eval evalb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* tail current source, 2 x Iref from vbn, about 2 uA
* Each device carries about the bias diode's current (1.03 against 0.95 uA at tt) at
* an eighth of its area. The switch moves their gate charge at every strobe, and
* W=2 L=4 units kicked the shared vbn by 3.4 mV and out by 2.2 mV at each decision.
* XMT2 sits at the end of the cell.
XMT sink vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair
* Four times the area here moved the offsets of the mismatch samples by 0.4 mV at
* most, so the pair stays small and fast.
XM3 lp ln xp vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ln lp xn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 lp ln vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 ln lp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge of the latch and the pair's drains
XP1 lp eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 ln eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 xp eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 xn eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail switch, in the place of the former tail precharge so that the devices below
* keep their mismatch draws
XTS tail tailon sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* tail on while enabled and not done
* The tail runs through the precharge as well, so the pair's channel forms while
* the precharge holds xp and xn. Turned on at the end of the precharge instead, the
* pair drew its channel charge partly from the floating drains and lifted them to
* 0.57 V above vdd.
XTAP1 tailb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP2 tailb doneb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAN1 tailb en ta_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAN2 ta_n doneb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIP tailon tailb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIN tailon tailb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, cleared while cmp_en is low
* The series pfets are twice the nfets' width. At 2.52 their channel charge pumped
* the nodes between them 0.3 V above vdd, and q only has to follow within a few ns.
XRSP1 rs_p1 lnb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSP2 rs_p2 qb rs_p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSP3 q enb rs_p2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSN1 q lnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN3 q enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSP1 ss_p lpb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSSP2 qb q ss_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSSN1 qb lpb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSN2 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XOUTP cmp qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOUTN cmp qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* New devices go below this line, so that every device above keeps its mismatch draw.

* second tail unit
XMT2 sink vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock gate, clkg = clk and en
* While cmp_en is low, clkg sits at 0, and the delay line, the edge detector and the
* latch hold still. clk drives the bottom device, so the gate moves no charge then.
* The long inverter and the 50 fF on clkg slow its edges, because the L = 2 gates
* of the first delay stage couple a fast edge onto cd1.
XCGP1 clkgb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP2 clkgb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN1 clkgb en cg_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN2 cg_n clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGIP clkg clkgb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCGIN clkg clkgb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLCLKG clkg vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* late enable, en delayed by about 50 fF x 0.9 V / Iref
* The tail turns on with en and needs some tens of ns to settle, so the latch also
* waits for en_late. That gives the first decision a full precharge whichever edge
* enabled it, and covers the few gate delays after cmp_en rises with clk high, when
* clkg has risen but steady has not yet fallen. The vbn device makes the delay track
* the tail current and is as small as the tail's. en alone starts the precharge when
* cmp_en falls.
XELP en_slowb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XELN en_slowb en el_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XELS el_n vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XELC en_slowb vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XEL2P en_late en_slowb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEL2N en_late en_slowb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEVP3 evalb en_late vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEVN3 nev_n2 en_late vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch equalizer
* At the start of the precharge it pulls the high side of the latch toward the low
* one, which the rising low side otherwise pushes 0.15 V above vdd through M3 to M6.
XEQ lp eval ln vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* eval load
XEVC eval vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* keeper of the latch's series node
* With qb high, rs_p2 would float at vdd and take the channel charge of XRSP2 or
* XRSP1 on its own, so the keeper holds it at vss then.
XKRS2 rs_p2 qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic loads, about 9 fF each
XLENB enb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEN en vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLCLKGB clkgb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLCGN cg_n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLCD5 cd5 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLCLKD clkd vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEGNAND eg_nand vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEGN1 eg_n1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEGP1 eg_p1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEGNOR eg_nor vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEGOR eg_or vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEGS1 eg_s1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLSTEADY steady vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLEVALB evalb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLNEVN nev_n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLNEVN2 nev_n2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLENLATE en_late vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLLPB lpb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLLNB lnb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLX1 x1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLXAN xa_n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLXOP xo_p vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLX2 x2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLY2 y2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLDONEB doneb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLXBN xb_n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLTAILB tailb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLTAN ta_n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLRSP1 rs_p1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLRSP2 rs_p2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLSSP ss_p vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* q and qb are larger, as setting the latch couples the falling qb onto q
XLQ q vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XLQB qb vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* tailon is larger, so the tail switch closes over about a nanosecond and the tail
* node steps down slowly enough for the precharge to hold xp and xn
XLTAILON tailon vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.ends comparator
