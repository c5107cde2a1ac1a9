.subckt cp vdd vss en up upb dn dnb d0 d1 d2 d3 nb pb vctrl

* UP SOURCES
Nub0 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub1 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub2 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub3 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub4 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub5 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub6 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub7 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub8 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub9 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub10 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub11 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub12 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub13 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub14 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nub15 us pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of a pb bank unit
Nu0_0 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_1 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_2 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_3 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_4 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_5 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_6 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_7 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_8 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_9 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_10 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_11 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_12 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_13 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_14 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_15 us0 pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nu0_sw us d0b us0 vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ 3 fins keep the drop to a few mV, rvt for leakage
Nu1_0 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_1 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_2 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_3 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_4 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_5 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_6 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_7 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_8 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_9 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_10 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_11 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_12 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_13 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_14 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_15 us1 pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nu1_sw us d1b us1 vdd pmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,15m,1)} $ 6 fins keep the drop to a few mV, rvt for leakage
Nu2_0 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_1 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_2 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_3 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_4 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_5 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_6 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_7 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_8 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_9 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_10 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_11 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_12 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_13 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_14 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_15 us2 pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nu2_sw us d2b us2 vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,15m,1)} $ 12 fins keep the drop to a few mV, rvt for leakage
Nu3_0 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_1 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_2 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_3 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_4 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_5 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_6 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_7 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_8 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_9 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_10 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_11 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_12 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_13 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_14 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_15 us3 pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nu3_sw us d3b us3 vdd pmos_rvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ 24 fins keep the drop to a few mV, rvt for leakage

* CODE INVERTERS
* A resistor load keeps each inverter to one device. It draws vdd/R while its bit is set.
Ninv0 d0b d0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static, rvt so leakage drops Rinv by under 10 mV
Rinv0 vdd d0b {10meg*rscale}
Ninv1 d1b d1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static, rvt so leakage drops Rinv by under 10 mV
Rinv1 vdd d1b {10meg*rscale}
Ninv2 d2b d2 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static, rvt so leakage drops Rinv by under 10 mV
Rinv2 vdd d2b {10meg*rscale}
Ninv3 d3b d3 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static, rvt so leakage drops Rinv by under 10 mV
Rinv3 vdd d3b {10meg*rscale}

* DOWN SINKS
Ndb0 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb1 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb2 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb3 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb4 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb5 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb6 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb7 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb8 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb9 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb10 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb11 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb12 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb13 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb14 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Ndb15 ds nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ base unit, copy of an nb bank unit
Nd0_0 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_1 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_2 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_3 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_4 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_5 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_6 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_7 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_8 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_9 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_10 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_11 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_12 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_13 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_14 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_15 ds0 nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weight 1, one fin a unit
Nd0_sw ds d0 ds0 vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ 3 fins keep the drop to a few mV, rvt for leakage
Nd1_0 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_1 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_2 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_3 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_4 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_5 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_6 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_7 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_8 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_9 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_10 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_11 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_12 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_13 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_14 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_15 ds1 nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ weight 2, 2 fins a unit
Nd1_sw ds d1 ds1 vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,15m,1)} $ 6 fins keep the drop to a few mV, rvt for leakage
Nd2_0 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_1 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_2 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_3 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_4 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_5 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_6 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_7 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_8 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_9 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_10 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_11 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_12 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_13 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_14 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_15 ds2 nb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ weight 4, 4 fins a unit
Nd2_sw ds d2 ds2 vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,15m,1)} $ 12 fins keep the drop to a few mV, rvt for leakage
Nd3_0 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_1 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_2 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_3 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_4 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_5 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_6 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_7 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_8 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_9 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_10 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_11 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_12 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_13 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_14 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_15 ds3 nb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ weight 8, 8 fins a unit
Nd3_sw ds d3 ds3 vss nmos_rvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ 24 fins keep the drop to a few mV, rvt for leakage

* CASCODES
Nuc ua vcp us vdd pmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ 64 fins stay in weak inversion up to code 15, rvt for leakage
Ndc da vcn ds vss nmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ as uc

* STEERING
Nup_out vctrl upb ua vdd pmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ low drop at the top of the window, and reverse biased when off
Nup_dump dump up ua vdd pmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ twin of up_out, so ua does not move when the current is steered
Ndn_out vctrl dn da vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ as up_out
Ndn_dump dump dnb da vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ as up_dump

* CASCODE BIAS
* A divider sets the drop across the sources as a fraction of vdd. The replica diodes run at the
* cascode fin current of code 7, and their small current barely loads the dividers, so the single
* devices here add little random error.
Rup_top vdd cbm {46k*rscale}
Rup_bot cbm vss {204k*rscale}
Ncb_diode vcp vcp cbm vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ cascode fin current at code 7
Ncb_sink vcp nb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ Iu/8
Ncb_unit cbu pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ Iu/8, drain held like an up source
Ncb_casc vcn vcp cbu vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as cb_diode, and off with vcp
Ncb_ndiode vcn vcn cbn vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as cb_diode
Rdown_top vdd cbn {206k*rscale}
Rdown_bot cbn vss {44k*rscale}
Rkill vcn vss {4meg*rscale} $ drains vcn once cb_casc is off

* PUMP OFF
* With en low the cascode gates go to the rails and the clamps pull the source nodes away from them,
* so both cascodes are reverse biased and only the clamps carry the weights' current.
Noff_vcp vcp en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ parks vcp at vdd, which also drains vcn
Noff_us vss en us vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ 8 fins pull us below vcp at code 15
Noff_ds ds en vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ lifts ds above vcn

* DUMP BUFFER
* A resistor tail saves a device. Its current grows with vctrl, which the follower does not mind.
Nbf_in bd vctrl bt vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ slvt keeps the pair conducting at vctrl = 0.2 V
Nbf_fb dump dump bt vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ as bf_in
Rtail bt vss {10k*rscale}
Nbf_ld1 bd bd vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ mirror load
Nbf_ld2 dump bd vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ as bf_ld1
Cdump dump vss {100f*cscale} $ takes the sink current of a short up pulse

* WIRE LOADS
Cw_us0 us0 vss {0.15f*wire}
Cw_us1 us1 vss {0.15f*wire}
Cw_us2 us2 vss {0.15f*wire}
Cw_us3 us3 vss {0.15f*wire}
Cw_us us vss {0.15f*wire}
Cw_d0b d0b vss {0.15f*wire}
Cw_d1b d1b vss {0.15f*wire}
Cw_d2b d2b vss {0.15f*wire}
Cw_d3b d3b vss {0.15f*wire}
Cw_ds0 ds0 vss {0.15f*wire}
Cw_ds1 ds1 vss {0.15f*wire}
Cw_ds2 ds2 vss {0.15f*wire}
Cw_ds3 ds3 vss {0.15f*wire}
Cw_ds ds vss {0.15f*wire}
Cw_ua ua vss {0.15f*wire}
Cw_da da vss {0.15f*wire}
Cw_dump dump vss {0.15f*wire}
Cw_vcp vcp vss {0.15f*wire}
Cw_cbm cbm vss {0.15f*wire}
Cw_cbu cbu vss {0.15f*wire}
Cw_vcn vcn vss {0.15f*wire}
Cw_cbn cbn vss {0.15f*wire}
Cw_bd bd vss {0.15f*wire}
Cw_bt bt vss {0.15f*wire}

.ends cp
