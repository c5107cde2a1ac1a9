.subckt vcobuf vdd vss tap clk_en clkout divclk

* SELF-BIASED INPUT
* Rf holds the first inverter at its own trip point, so only the swing of tap passes Cc.
Cc tap in {8f*cscale}
Rf in first {200k*rscale}
Np1 first in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ small, so Cc sees little load
Nn1 first in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ small, so Cc sees little load
Np2 second first vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ restores full swing for both branches
Nn2 second first vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ restores full swing for both branches

* SPINE DRIVER
* Np7, Nn7 and the flops' clocks give third the 24 + 24 fins of an ungated spine driver, so second
* and the divider path keep their load and timing.
Np3 third second vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ taper of three toward the spine driver
Nn3 third second vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ taper of three toward the spine driver
Np7 ungated third vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,15m,1)} $ 24 with the flops' 4 p clock fins, as an ungated spine driver
Nn7 ungated third vss vss nmos_lvt l=20n nfin=19 delvtrand={mismatch*agauss(0,15m,1)} $ 24 with the flops' 5 n clock fins, as an ungated spine driver
* The gate is a NAND of ungated and enable with enable's device at the foot. Nps holds stack high
* while the gate is off, so stack never shares charge with gated. enable moves only while ungated
* is low, when Nng cuts gated off from stack.
Npg gated ungated vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ pulls up like the 8-fin inverter of an ungated taper
Npe gated enable vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ only holds gated high while ungated is high and the gate off
Nng gated ungated stack vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ two 16-fin devices in series pull down like 8 fins
Nne stack enable vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ two 16-fin devices in series pull down like 8 fins
Nps stack enable vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size, stack has the whole off time to charge
* Nne empties stack within one time step when enable first rises, and with only its wire load the
* solver then lost the step (oscillator grid at ff_cold). 1 fF slows that edge to a few ps; stack
* is held near vss by Nne while the gate is open, so clkout's edges hardly see it.
Cstack stack vss {1f*cscale}
Np4 clkout gated vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ 50 fF spine in about 20 ps
Nn4 clkout gated vss vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ 50 fF spine in about 20 ps

* DIVIDER DRIVER
Np5 fourth second vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ divider clock load is only a few fF
Nn5 fourth second vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ divider clock load is only a few fF
Np6 divclk fourth vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ sharp edges into the TSPC clock input
Nn6 divclk fourth vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ sharp edges into the TSPC clock input

* ENABLE SYNCHRONISER
* Two TSPC flops on the rising edge of third, the same cell as div2 without its reset. Each inverts,
* so sync2 follows clk_en two or three ring cycles late. third rises as ungated falls, so sync2 moves,
* and dips as a TSPC output does after its clock edge, only while the gate is shut by ungated low.
Na1 sync1_pull clk_en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size, as in div2
Na2 sync1_sample third sync1_pull vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the clock load small
Na3 sync1_sample clk_en vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
Na4 sync1_hold third vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the clock load small
Na5 sync1_hold sync1_sample sync1_hold_foot vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
Na6 sync1_hold_foot third vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the clock load small
Na7 sync1 sync1_hold vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
Na8 sync1 third sync1_foot vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the clock load small
Na9 sync1_foot sync1_hold vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
Nb1 sync2_pull sync1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size, as in div2
Nb2 sync2_sample third sync2_pull vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the clock load small
Nb3 sync2_sample sync1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
Nb4 sync2_hold third vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the clock load small
Nb5 sync2_hold sync2_sample sync2_hold_foot vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size
Nb6 sync2_hold_foot third vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size keeps the clock load small
Nb7 sync2 sync2_hold vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins drive the latch's four input fins
Nb8 sync2 third sync2_foot vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins drive the latch's four input fins
Nb9 sync2_foot sync2_hold vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins drive the latch's four input fins

* GATE ENABLE
* A static latch, open while ungated is low, holds enable through the whole high phase, so the gate
* opens and shuts only between pulses and every clkout pulse is whole. late lags ungated by one
* inverter, so the latch shuts on ungated's rise, half a period after sync2 last moved.
Np8 late ungated vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives the latch's three clock fins
Nn8 late ungated vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives the latch's three clock fins
Nl1 latch_pull sync2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins, so the input overrides the one-fin keeper
Nl2 enable_b ungated latch_pull vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins, so the input overrides the one-fin keeper
Nl3 enable_b late latch_foot vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins, so the input overrides the one-fin keeper
Nl4 latch_foot sync2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins, so the input overrides the one-fin keeper
Nl5 keep_pull enable vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size, only holds the state
Nl6 enable_b late keep_pull vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size, only holds the state
Nl7 enable_b ungated keep_foot vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size, only holds the state
Nl8 keep_foot enable vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ minimum size, only holds the state
Np9 enable enable_b vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ drives the gate's 19 enable fins
Nn9 enable enable_b vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ drives the gate's 19 enable fins

* WIRE LOADS
Cw_in in vss {0.15f*wire}
Cw_first first vss {0.15f*wire}
Cw_second second vss {0.15f*wire}
Cw_third third vss {0.15f*wire}
Cw_fourth fourth vss {0.15f*wire}
Cw_ungated ungated vss {0.15f*wire}
Cw_gated gated vss {0.15f*wire}
Cw_stack stack vss {0.15f*wire}
Cw_late late vss {0.15f*wire}
Cw_enable enable vss {0.15f*wire}
Cw_enable_b enable_b vss {0.15f*wire}
Cw_sync1_pull sync1_pull vss {0.15f*wire}
Cw_sync1_sample sync1_sample vss {0.15f*wire}
Cw_sync1_hold sync1_hold vss {0.15f*wire}
Cw_sync1_hold_foot sync1_hold_foot vss {0.15f*wire}
Cw_sync1 sync1 vss {0.15f*wire}
Cw_sync1_foot sync1_foot vss {0.15f*wire}
Cw_sync2_pull sync2_pull vss {0.15f*wire}
Cw_sync2_sample sync2_sample vss {0.15f*wire}
Cw_sync2_hold sync2_hold vss {0.15f*wire}
Cw_sync2_hold_foot sync2_hold_foot vss {0.15f*wire}
Cw_sync2 sync2 vss {0.15f*wire}
Cw_sync2_foot sync2_foot vss {0.15f*wire}
Cw_latch_pull latch_pull vss {0.15f*wire}
Cw_latch_foot latch_foot vss {0.15f*wire}
Cw_keep_pull keep_pull vss {0.15f*wire}
Cw_keep_foot keep_foot vss {0.15f*wire}

.ends vcobuf
