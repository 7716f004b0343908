* trim_dac: 6-bit offset-binary current DAC into the gain stage summing node

* unit cell: one LSB sink, steered to vdd while its bit is high, else out of fb
.subckt trim_dac_unit vdd vss fb vnu vcas bit bitb
* W=1 L=10: 8.6 nA sits at gm/ID 23 (table), about 2.6% current sigma. A quarter of
* the gate area of a 2/20 unit lets vnu settle within the 60 us before en.
XMU tail vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The cascode holds XMU at the diode's VDS whatever fb does, which keeps the
* replica below and the units in the same ratio at every corner.
XMC node vcas tail vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF fb bitb node vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD vdd bit node vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_dac_unit

* half unit: the unit's sink at twice its length, with the unit's cascode and switches
* It carries 0.514 to 0.517 of an LSB at tt, slow_cold and fast_hot. Two unit sinks in
* series gave 0.54 and one unit split by a pair of cascodes 0.46, because in both the
* halves see different drain or source voltages.
.subckt trim_dac_half vdd vss fb vnu vcas bit bitb
XMU tail vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC node vcas tail vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF fb bitb node vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD vdd bit node vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_dac_half

.subckt trim_dac vdd vss trim5 trim4 trim3 trim2 trim1 trim0 rstb vbn vbp fb
* vbn is unused; the port keeps the common bias interface

* input buffers
XI0N b0n trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0P b0n trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB0N b0 b0n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB0P b0 b0n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N b1n trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P b1n trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB1N b1 b1n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P b1 b1n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N b2n trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P b2n trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2N b2 b2n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2P b2 b2n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N b3n trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P b3n trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3N b3 b3n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3P b3 b3n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N b4n trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P b4n trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB4N b4 b4n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4P b4 b4n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI5N b5n trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5P b5n trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB5N b5 b5n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB5P b5 b5n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIHN bhn rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIHP bhn rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBHN bh bhn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBHP bh bhn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Iref/8 from eight bias units in series
* A stack of equal devices on one gate behaves as one device eight times as long in
* any inversion level (0.96/8 of Iref here), so the LSB tracks Iref and with it the
* bias resistor, which is the same res_high_po as Rf.
XMR1 r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 r2 vbp r1 vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 r3 vbp r2 vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 r4 vbp r3 vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 r5 vbp r4 vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6 r6 vbp r5 vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7 r7 vbp r6 vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR8 vcas vbp r7 vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit diode: 14 units share the stack current, so ILSB = Iref/117, under one cascode of 14 widths
XMCD vcas vcas vnu vss sky130_fd_pr__nfet_01v8 W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMD1 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14 vnu vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid-scale source: 7 replica units through a 2:9 pfet mirror give 31.5 LSB into fb
XMQ1 rq vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2 rq vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3 rq vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4 rq vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ5 rq vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ6 rq vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ7 rq vnu vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQC vps vcas rq vss sky130_fd_pr__nfet_01v8 W=7 L=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* low-Vt mirror: its gate sits high enough to leave the replica cascode in saturation at slow_cold
XMP1 vps vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 vps vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO6 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO7 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO8 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO9 fb vps vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-step sink, on while rstb is low
* The search keeps a bit while out is above vmid, so without a shift it ends 0 to 1
* step above the threshold. Half an LSB taken out of fb while the preamp is held in
* reset raises out by half a step for every comparison, and the code that the search
* leaves then sits within half a step of the threshold once rstb turns the sink off.
* It is on in idle too, so the first decision sees code 32 with the shift settled.
XUH vdd vss fb vnu vcas bh bhn trim_dac_half

* bit 0
XU0A vdd vss fb vnu vcas b0 b0n trim_dac_unit

* bit 1
XU1A vdd vss fb vnu vcas b1 b1n trim_dac_unit
XU1B vdd vss fb vnu vcas b1 b1n trim_dac_unit

* bit 2
XU2A vdd vss fb vnu vcas b2 b2n trim_dac_unit
XU2B vdd vss fb vnu vcas b2 b2n trim_dac_unit
XU2C vdd vss fb vnu vcas b2 b2n trim_dac_unit
XU2D vdd vss fb vnu vcas b2 b2n trim_dac_unit

* bit 3
XU3A vdd vss fb vnu vcas b3 b3n trim_dac_unit
XU3B vdd vss fb vnu vcas b3 b3n trim_dac_unit
XU3C vdd vss fb vnu vcas b3 b3n trim_dac_unit
XU3D vdd vss fb vnu vcas b3 b3n trim_dac_unit
XU3E vdd vss fb vnu vcas b3 b3n trim_dac_unit
XU3F vdd vss fb vnu vcas b3 b3n trim_dac_unit
XU3G vdd vss fb vnu vcas b3 b3n trim_dac_unit
XU3H vdd vss fb vnu vcas b3 b3n trim_dac_unit

* bit 4
XU4A vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4B vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4C vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4D vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4E vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4F vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4G vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4H vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4I vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4J vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4K vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4L vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4M vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4N vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4O vdd vss fb vnu vcas b4 b4n trim_dac_unit
XU4P vdd vss fb vnu vcas b4 b4n trim_dac_unit

* bit 5
XU5A vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5B vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5C vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5D vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5E vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5F vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5G vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5H vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5I vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5J vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5K vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5L vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5M vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5N vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5O vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5P vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5Q vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5R vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5S vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5T vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5U vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5V vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5W vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5X vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5Y vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5Z vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5AA vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5AB vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5AC vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5AD vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5AE vdd vss fb vnu vcas b5 b5n trim_dac_unit
XU5AF vdd vss fb vnu vcas b5 b5n trim_dac_unit

.ends trim_dac
