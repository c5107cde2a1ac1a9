.subckt div2 vdd vss clk rstb q

* INPUT STAGE
N1 pull1 toggle vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins: sets the low-phase evaluation at 7 GHz
N2 sample clk pull1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N3 sample toggle foot1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins: stack of two still fast at ss_hot
N4 foot1 rstb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ opens the input stage in reset
N5 sample rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only, no speed needed

* PRECHARGED STAGE
N6 hold clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge within the low phase at 7 GHz
N7 hold sample foot2 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: hold must fall before the output stage discharges far
N8 foot2 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner

* OUTPUT LATCH
N9 toggle hold vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins: drives the buffer and the input stage
N10 toggle clk foot3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins: stack of two matches the pull-up
N11 foot3 hold vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N12 toggle rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ holds toggle high in reset even with the clock stopped low

* BUFFER
N13 q toggle vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives the divn clock tree
N14 q toggle vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches the pull-down

Cw_pull1 pull1 vss {0.15f*wire}
Cw_sample sample vss {0.15f*wire}
Cw_foot1 foot1 vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
Cw_foot2 foot2 vss {0.15f*wire}
Cw_toggle toggle vss {0.15f*wire}
Cw_foot3 foot3 vss {0.15f*wire}
.ends div2
