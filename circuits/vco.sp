.subckt vco vddr vss en nr vctrl b0 b1 b2 b3 tap

* RING
* The first stage is a NAND with en. With en low ring1 is held high and the ring stands still with tap high.
Np1 ring1 tap vddr vddr pmos_lvt l=20n nfin=475 delvtrand={mismatch*agauss(0,15m,1)} $ same pull-up as the inverters
Np1e ring1 en vddr vddr pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ holds ring1 against leakage only
Nn1 ring1 tap kick vss nmos_slvt l=20n nfin=410 delvtrand={mismatch*agauss(0,15m,1)} $ slvt pair in series pulls down like one lvt device
Nn1e kick en foot vss nmos_slvt l=20n nfin=410 delvtrand={mismatch*agauss(0,15m,1)} $ slvt pair in series pulls down like one lvt device
Np2 ring2 ring1 vddr vddr pmos_lvt l=20n nfin=475 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn2 ring2 ring1 foot vss nmos_lvt l=20n nfin=410 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 0.3 mA
Np3 ring3 ring2 vddr vddr pmos_lvt l=20n nfin=475 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn3 ring3 ring2 foot vss nmos_lvt l=20n nfin=410 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 0.3 mA
Np4 ring4 ring3 vddr vddr pmos_lvt l=20n nfin=475 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn4 ring4 ring3 foot vss nmos_lvt l=20n nfin=410 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 0.3 mA
Np5 tap ring4 vddr vddr pmos_lvt l=20n nfin=475 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn5 tap ring4 foot vss nmos_lvt l=20n nfin=410 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 0.3 mA

* RAIL CAPACITOR
* 1 pF holds the dip of each ring edge near 15 mV. A larger value delays the start, because the foot must
* first charge it from vddr.
Crail vddr foot {1p*cscale}

* BASE LEG
Nb1 foot nr base vss nmos_lvt l=20n nfin=60 delvtrand={mismatch*agauss(0,15m,1)} $ 30 Iu, sets the bottom of band 0
Nb2 base nr vss vss nmos_lvt l=20n nfin=60 delvtrand={mismatch*agauss(0,15m,1)} $ 30 Iu, sets the bottom of band 0

* BAND LEGS
Ns0 foot b0 leg0 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ as wide as the leg, so it drops little
Nu0 leg0 nr mid0 vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ one band unit, 4 Iu
Nl0 mid0 nr vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ one band unit, 4 Iu
Ns1 foot b1 leg1 vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ as wide as the leg, so it drops little
Nu1 leg1 nr mid1 vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ two band units
Nl1 mid1 nr vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ two band units
Ns2 foot b2 leg2 vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ as wide as the leg, so it drops little
Nu2 leg2 nr mid2 vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ four band units
Nl2 mid2 nr vss vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ four band units
Ns3 foot b3 leg3 vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ as wide as the leg, so it drops little
Nu3 leg3 nr mid3 vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ eight band units
Nl3 mid3 nr vss vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ eight band units

* TUNING LEG
* The wide slvt device still carries about 30 uA at vctrl = 0.20 V, which keeps the slope at the bottom of the
* window within 15% of the secant. Its source reaches 0.31 V at the top, so the foot must stay above 0.38 V.
Nt foot vctrl tune vss nmos_slvt l=20n nfin=240 delvtrand={mismatch*agauss(0,15m,1)} $ low Vgs keeps gm high at the bottom of the window
Rt tune vss {1.8k*rscale}

* WIRE LOADS
Cw_ring1 ring1 vss {0.15f*wire}
Cw_ring2 ring2 vss {0.15f*wire}
Cw_ring3 ring3 vss {0.15f*wire}
Cw_ring4 ring4 vss {0.15f*wire}
Cw_kick kick vss {0.15f*wire}
Cw_foot foot vss {0.15f*wire}
Cw_base base vss {0.15f*wire}
Cw_leg0 leg0 vss {0.15f*wire}
Cw_mid0 mid0 vss {0.15f*wire}
Cw_leg1 leg1 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_leg2 leg2 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_leg3 leg3 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_tune tune vss {0.15f*wire}

.ends vco
