cal_sar in d_cosim with an ideal loop around it
* The trim, output and comparator below are behavioural stand-ins for the
* analog channel, for this logic test only.

.param vdd=1.8 vmid=0.9 fclk=100k
.param offset=17.3m en_on=13.3u en_off=143.7u en_again=181.6u

* supplies and stimulus
vdd vdd 0 {vdd}
vvmid vmid 0 {vmid}
vclk clk 0 pulse(0 {vdd} 5u 5n 5n {0.5/fclk-5n} {1/fclk})
ven en 0 pwl(0 0 {en_on} 0 {en_on+5n} {vdd} {en_off} {vdd} {en_off+5n} 0
+ {en_again} 0 {en_again+5n} {vdd})

* calibration logic
abridge_cal_in [clk en cmp] [clk_d en_d cmp_d] cal_sar_in
acal [cmp_d en_d clk_d] [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d rstb_d] cal_sar_model
abridge_cal_out [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_en_d rstb_d]
+ [done trim5 trim4 trim3 trim2 trim1 trim0 cmp_en rstb] cal_sar_out
.model cal_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model cal_sar_model d_cosim simulation="$ROOT/build/rtl/cal_sar_cosim.so" delay=1n
.model cal_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* ideal trim DAC and gain stage, 8 mV per step, more code lowers out, and half a
* step higher while rstb is low, as the DAC's half-step sink makes it
bcode code 0 v = (v(trim5) > {vdd/2} ? 32 : 0) + (v(trim4) > {vdd/2} ? 16 : 0)
+ + (v(trim3) > {vdd/2} ? 8 : 0) + (v(trim2) > {vdd/2} ? 4 : 0)
+ + (v(trim1) > {vdd/2} ? 2 : 0) + (v(trim0) > {vdd/2} ? 1 : 0)
bout out 0 v = {vmid} + {offset} - (v(code) - 31.5) * 8m + (v(rstb) < {vdd/2} ? 4m : 0)

* comparator, one decision after every clock edge, held low while cmp_en is low
* The ideal out follows trim at once, so the sign of out - vmid is taken 1 ns after
* the edge, before the trial code of that edge reaches out, and handed to cmp at
* the end of a 20 ns strobe, by when a cmp_en rising on the same edge has arrived.
asense [%vd(out vmid)] [above_d] sense
adelay clk_d clk_late_d strobe_delay
astrobe [clk_d clk_late_d] strobe_d xor2
ainv_strobe strobe_d strobeb_d inverter
ainv_en cmp_en_d hold_d inverter
alow low_d pulldown
asample above_d strobe_d low_d low_d sample_d sample_b_d flop
adecide sample_d strobeb_d low_d hold_d cmp_q_d cmp_qb_d flop
abridge_cmp [cmp_q_d] [cmp] cal_sar_out
.model sense adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
.model strobe_delay d_buffer rise_delay=20n fall_delay=20n
.model xor2 d_xor rise_delay=1n fall_delay=1n
.model inverter d_inverter rise_delay=1n fall_delay=1n
.model pulldown d_pulldown
.model flop d_dff clk_delay=1n set_delay=1n reset_delay=1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 300u 0 1u
wrdata cal_sar_cosim.dat v(clk) v(en) v(cmp) v(out) v(rstb) v(cmp_en) v(done)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
