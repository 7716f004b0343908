* half step of the DAC's search shift at out
* 0.515 of the trim step at out that the model bench measures, 4.10, 3.65 and 4.80 mV
* at tt, slow_cold and fast_hot, picked here by the corner's supply.
.csparam half_step_mv = {vdd < 1.7 ? 3.65 : (vdd > 1.9 ? 4.80 : 4.10)}
