* mekspikefront channel: the five analog blocks and the logic's nets

.subckt channel vdd vss inp inn vmid vpr out rstb done cmp_en trim5 trim4 trim3 trim2 trim1 trim0
+ clk cmp

xbias vdd vss vbn vbp bias
xpre vdd vss inp inn vmid vpr rstb done vbn vbp pre pre preamp
xgain vdd vss pre vmid fb vbn vbp out gain_stage
xdac vdd vss trim5 trim4 trim3 trim2 trim1 trim0 rstb vbn vbp fb trim_dac
xcmp vdd vss out vmid clk cmp_en vbn vbp cmp comparator

* estimated wire loads
cw_pre pre vss 20f
cw_fb fb vss 10f
cw_out out vss 30f
cw_vmid vmid vss 50f
cw_vbn vbn vss 50f
cw_vbp vbp vss 50f

.ends channel
