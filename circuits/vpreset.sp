.subckt vpreset vdd vss hold_lo hold_mid hold_hi vctrl vc1

* LADDER
* The bus hangs from vdd and each hold grounds its own foot, so the foot switch both picks the tap
* and turns the ladder on. Released, the bus rests at vdd and the ladder draws no current.
Rtop vdd bus {1.5k*rscale}
Rlo bus lo_foot {835*rscale}
Rmid lo_foot mid_foot {619*rscale}
Rhi mid_foot hi_foot {1054*rscale}
N1 lo_foot hold_lo vss vss nmos_rvt l=20n nfin=128 delvtrand={mismatch*agauss(0,15m,1)} $ 46 ohm at tt, taken out of Rlo
N2 mid_foot hold_mid vss vss nmos_rvt l=20n nfin=128 delvtrand={mismatch*agauss(0,15m,1)} $ as N1, so every tap carries the same foot error
N3 hi_foot hold_hi vss vss nmos_rvt l=20n nfin=128 delvtrand={mismatch*agauss(0,15m,1)} $ as N1

* Cbus slows the bus when a foot opens, so the switches are open before it has moved and the
* release leaves vc1 on its tap.
Cbus bus vss {1p*cscale}

* ANY HOLD
* A resistor load rather than a NOR stack, because the inner nodes of a three-high stack stopped
* the solver on hold edges. Rany draws about 14 uA, only while a hold is asserted.
Rany vdd anyb {50k*rscale}
N4 anyb hold_lo vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ pulls anyb to 36 mV against Rany
N5 anyb hold_mid vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ as N4
N6 anyb hold_hi vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ as N4
N7 hold anyb vdd vdd pmos_lvt l=20n nfin=12 delvtrand={mismatch*agauss(0,15m,1)} $ drives the 120 fins of N11 and N12
N8 hold anyb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ opens the n switches 20 ps after anyb rises
N9 holdb hold vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ drives the 220 fins of N13 to N16
N10 holdb hold vss vss nmos_lvt l=20n nfin=12 delvtrand={mismatch*agauss(0,15m,1)} $ as N9

* SWITCHES
* The n side needs no T because the released bus sits at vdd, which leaves the gate at least
* 0.2 V below the source. The p side is a T whose middle is grounded when open.
N11 bus hold vc1 vss nmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,15m,1)} $ 125 ohm at the low tap at ss_hot
N12 bus hold vctrl vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ a quarter of N11, vctrl follows vc1 through R
N13 bus holdb middle vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,15m,1)} $ with N14, 400 ohm at the high tap at ss_hot
N14 middle holdb vc1 vdd pmos_lvt l=20n nfin=96 delvtrand={mismatch*agauss(0,15m,1)} $ as N13
N15 middle holdb vctrl vdd pmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ a quarter of N14, as N12
N16 middle holdb vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ holds middle at 1.3 mV against the off current of N13 at ff_hot_low

* WIRE LOADS
Cw_bus bus vss {0.15f*wire}
Cw_lo_foot lo_foot vss {0.15f*wire}
Cw_mid_foot mid_foot vss {0.15f*wire}
Cw_hi_foot hi_foot vss {0.15f*wire}
Cw_anyb anyb vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
Cw_holdb holdb vss {0.15f*wire}
Cw_middle middle vss {0.15f*wire}

.ends vpreset
