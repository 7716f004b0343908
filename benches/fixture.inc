* channel fixture: mid-supply reference, pseudo-resistor pin, sources, load

.param vpr_pin = 0.85

rvmid vmid_src vmid 100
vvpr vpr 0 {vpr_pin}

rsrcp sigp inp {rsrc}
rsrcn sign inn {rsrc}

* input pad and wiring, 5 pF a side
cpadp inp 0 5p
cpadn inn 0 5p

xch vdd 0 inp inn vmid vpr out rstb done cmp_en trim5 trim4 trim3 trim2 trim1 trim0 clk cmp channel
cload out 0 {cload}
