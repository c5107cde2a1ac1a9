.subckt div2 vdd vss clk rstb q

* INPUT STAGE
N1 pull toggle vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size: 14 GHz at ss_hot, twice the fastest ring
N2 sample clk pull vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the buffer load small
N3 sample toggle foot vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
N4 foot rstb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ opens the input stage in reset
N5 sample rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only

* PRECHARGED STAGE
N6 hold clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the buffer load small
N7 hold sample hold_foot vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
N8 hold_foot clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the buffer load small

* OUTPUT LATCH
N9 toggle hold vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
N10 toggle clk toggle_foot vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the buffer load small
N11 toggle_foot hold vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
N12 toggle rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only, holds toggle even with the clock stopped low

* BUFFER
N13 q toggle vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives the 48 clock fins of divn
N14 q toggle vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches the pull-down for an even duty cycle

Cw_pull pull vss {0.15f*wire}
Cw_sample sample vss {0.15f*wire}
Cw_foot foot vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
Cw_hold_foot hold_foot vss {0.15f*wire}
Cw_toggle toggle vss {0.15f*wire}
Cw_toggle_foot toggle_foot vss {0.15f*wire}
.ends div2
