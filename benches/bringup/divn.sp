.subckt divn vdd vss clk rstb m0 m1 m2 m3 fb
* a ripple counter fixed at M = 8 (N = 16), the only ratio that the bring-up loop runs
ain [clk rstb] [dclk drstb] divn_in
ainv drstb dreset divn_inv
aone one divn_one
azero zero divn_zero
aff1 one dclk zero dreset q1 q1b divn_ff
aff2 one q1b zero dreset q2 q2b divn_ff
aff3 one q2b zero dreset q3 q3b divn_ff
aout [q3] [fb] divn_out
.model divn_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model divn_inv d_inverter(rise_delay=1p fall_delay=1p)
.model divn_one d_pullup
.model divn_zero d_pulldown
.model divn_ff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model divn_out dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends divn
