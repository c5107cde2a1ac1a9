.subckt bias vdd vss en nb pb nr

* ENABLE
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static, only the off gates hang on it
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as en_p

* BETA MULTIPLIER
* The multiplier only biases the servo amplifier, so its PTAT over R spread is harmless.
Nbm_p1 bp bp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ mirror, two fins keep it in saturation at ss_cold
Nbm_p2 bn bp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ as bm_p1
Nbm_n1 bn bn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ unit side of the 1:4 pair
Nbm_n2 bp bn bs vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four fins: n kT/q ln 4 across Rs
Rs bs vss {48k*rscale}
Nbm_off bn enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ holds bn at vss when off

* START-UP
* st is pulled to enb through Rst, so the kick device stays off and Rst carries nothing when en is low.
Nst_sense st bp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ copy of the mirror lifts st once current flows
Rst st enb {2000k*rscale}
Nst_kick bn st vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ rvt: under 1 nA into bn when released at hot

* LADDER
Rtop vdd tap {600k*rscale}
Rbot tap foot {400k*rscale}
Nlad_sw foot en vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ 1 kOhm against 1 MOhm, 0.1% on the tap

* SERVO AMPLIFIER
Nota_tail ot bn vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ twice the multiplier current
Nota_ref0 od tap ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ repeated for offset, slvt for the 0.27 V input level
Nota_ref1 od tap ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ repeated for offset, slvt for the 0.27 V input level
Nota_ref2 od tap ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ repeated for offset, slvt for the 0.27 V input level
Nota_ref3 od tap ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ repeated for offset, slvt for the 0.27 V input level
Nota_fb0 og x ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as ota_ref
Nota_fb1 og x ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as ota_ref
Nota_fb2 og x ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as ota_ref
Nota_fb3 og x ot vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as ota_ref
Nota_ld1 od od vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one fin: low gm/Id keeps the load offset small
Nota_ld2 og od vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as ota_ld1
Nota_off og enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ turns the output device off
Nota_park od en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ stops the load mirroring pair leakage into ota_off

* OUTPUT DEVICE AND RB
Nout pb og x vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ follower, slvt keeps og within reach of the amplifier
Rb x vss {80k*rscale} $ ten filter resistors, so Iu R / vdd = 0.4 / 10

* PB BANK
Npb0 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb1 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb2 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb3 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb4 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb5 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb6 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb7 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb8 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb9 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb10 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb11 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb12 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb13 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb14 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb15 pb pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Npb_off pb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ holds pb at vdd when off

* CASCODE GATE
* A bank unit stacked on a cascode unit puts the feed drains at pb, so the feeds copy the pb bank
* without the drain-voltage error of these short devices.
Ngc_unit gr gr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ bank unit at Iu/16
Ngc_casc gc gc gr vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ cascode unit at Iu/16 per fin
Ngc_sink gc nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ Iu/16 from the nb bank
Rgc gc enb {20meg*rscale} $ starts the feeds from nb = 0, and parks gc at vdd when off

* NB FEED AND BANK
Nfn0 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn1 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn2 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn3 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn4 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn5 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn6 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn7 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn8 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn9 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn10 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn11 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn12 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn13 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn14 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn15 fn pb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ copy of a pb unit
Nfn_casc nb gc fn vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ 16 cascode units at Iu
Nnb0 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb1 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb2 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb3 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb4 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb5 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb6 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb7 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb8 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb9 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb10 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb11 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb12 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb13 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb14 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb15 nb nb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ interface unit, Iu/16
Nnb_off nb enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ holds nb at vss when off

* NR FEED AND BANK
Nfr0 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr1 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr2 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr3 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr4 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr5 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr6 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr7 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr8 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr9 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr10 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr11 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr12 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr13 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr14 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr15 fr pb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four pb units, Iu/4 each, repeated like the bank
Nfr_casc nr gc fr vdd pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ 64 cascode units at 4 Iu
Nnr0a nr nr leg0 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr0b leg0 nr vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr1a nr nr leg1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr1b leg1 nr vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr2a nr nr leg2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr2b leg2 nr vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr3a nr nr leg3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr3b leg3 nr vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ interface ring-leg shape
Nnr_off nr enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ holds nr at vss when off

* WIRE LOADS
Cw_enb enb vss {0.15f*wire}
Cw_bp bp vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_bs bs vss {0.15f*wire}
Cw_st st vss {0.15f*wire}
Cw_tap tap vss {0.15f*wire}
Cw_foot foot vss {0.15f*wire}
Cw_ot ot vss {0.15f*wire}
Cw_od od vss {0.15f*wire}
Cw_og og vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_gr gr vss {0.15f*wire}
Cw_gc gc vss {0.15f*wire}
Cw_fn fn vss {0.15f*wire}
Cw_leg0 leg0 vss {0.15f*wire}
Cw_leg1 leg1 vss {0.15f*wire}
Cw_leg2 leg2 vss {0.15f*wire}
Cw_leg3 leg3 vss {0.15f*wire}
Cw_fr fr vss {0.15f*wire}

.ends bias
