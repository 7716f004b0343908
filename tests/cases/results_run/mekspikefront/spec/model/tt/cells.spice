* The cells of bench model
* preamp, extracted by Magic
.subckt preamp vdd vss
.ends
