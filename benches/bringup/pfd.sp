.subckt pfd vdd vss ref fb up upb dn dnb
aref [ref fb] [dref dfb] pfd_in
apull one pfd_one
aup one dref zero reset qup qupb pfd_ff
adn one dfb zero reset qdn qdnb pfd_ff
apulld zero pfd_zero
areset [qup qdn] reset pfd_and
aout [qup qupb qdn qdnb] [up upb dn dnb] pfd_out
.model pfd_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
* the reset delay gives both pump halves about 30 ps of overlap
.model pfd_and d_and(rise_delay=30p fall_delay=10p)
.model pfd_out dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends pfd
