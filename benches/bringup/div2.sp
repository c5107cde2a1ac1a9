.subckt div2 vdd vss clk rstb q
ain [clk rstb] [dclk drstb] div2_in
ainv drstb dreset div2_inv
aone one div2_one
azero zero div2_zero
aff one dclk zero dreset dq dqb div2_ff
aout [dq] [q] div2_out
.model div2_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model div2_inv d_inverter(rise_delay=1p fall_delay=1p)
.model div2_one d_pullup
.model div2_zero d_pulldown
.model div2_ff d_tff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p)
.model div2_out dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends div2
