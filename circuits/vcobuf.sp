.subckt vcobuf vdd vss tap clkout divclk

* SELF-BIASED INPUT
* Rf holds the first inverter at its own trip point, so only the swing of tap passes Cc.
Cc tap in {8f*cscale}
Rf in first {200k*rscale}
Np1 first in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ small, so Cc sees little load
Nn1 first in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ small, so Cc sees little load
Np2 second first vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ restores full swing for both branches
Nn2 second first vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ restores full swing for both branches

* SPINE DRIVER
Np3 third second vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ taper of three toward the spine driver
Nn3 third second vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ taper of three toward the spine driver
Np4 clkout third vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ 50 fF spine in about 20 ps
Nn4 clkout third vss vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ 50 fF spine in about 20 ps

* DIVIDER DRIVER
Np5 fourth second vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ divider clock load is only a few fF
Nn5 fourth second vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ divider clock load is only a few fF
Np6 divclk fourth vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ sharp edges into the TSPC clock input
Nn6 divclk fourth vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ sharp edges into the TSPC clock input

* WIRE LOADS
Cw_in in vss {0.15f*wire}
Cw_first first vss {0.15f*wire}
Cw_second second vss {0.15f*wire}
Cw_third third vss {0.15f*wire}
Cw_fourth fourth vss {0.15f*wire}

.ends vcobuf
