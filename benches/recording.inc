* logic held in record mode at mid code
vrstb rstb 0 {vdd}
vdone done 0 {vdd}
vcmp_en cmp_en 0 0
vclk clk 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
