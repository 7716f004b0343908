* The cells of bench calibrate
* preamp, extracted by Magic
.subckt preamp vdd vss
.ends
