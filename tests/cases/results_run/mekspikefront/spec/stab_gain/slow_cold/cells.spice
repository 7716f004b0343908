* The cells of bench stab_gain
* gain_stage, from spice/gain_stage.spice
