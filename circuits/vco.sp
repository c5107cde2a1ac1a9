.subckt vco vddr vss en nr vctrl b0 b1 b2 b3 tap

* RING
* The first stage is a NAND with en. With en low it holds ring1 high and the ring stands still.
Np1 ring1 tap vddr vddr pmos_lvt l=20n nfin=430 delvtrand={mismatch*agauss(0,15m,1)} $ same pull-up as the inverters
Np1e ring1 en vddr vddr pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ only holds ring1 against leakage
Nn1 ring1 tap kick vss nmos_slvt l=20n nfin=370 delvtrand={mismatch*agauss(0,15m,1)} $ slvt pair in series pulls down like one lvt inverter
Nn1e kick en foot vss nmos_slvt l=20n nfin=370 delvtrand={mismatch*agauss(0,15m,1)} $ slvt pair in series pulls down like one lvt inverter
Np2 ring2 ring1 vddr vddr pmos_lvt l=20n nfin=430 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall at 0.3 V across the ring
Nn2 ring2 ring1 foot vss nmos_lvt l=20n nfin=370 delvtrand={mismatch*agauss(0,15m,1)} $ node capacitance sets 0.3 mA at 4 GHz
Np3 ring3 ring2 vddr vddr pmos_lvt l=20n nfin=430 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall at 0.3 V across the ring
Nn3 ring3 ring2 foot vss nmos_lvt l=20n nfin=370 delvtrand={mismatch*agauss(0,15m,1)} $ node capacitance sets 0.3 mA at 4 GHz
Np4 ring4 ring3 vddr vddr pmos_lvt l=20n nfin=430 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall at 0.3 V across the ring
Nn4 ring4 ring3 foot vss nmos_lvt l=20n nfin=370 delvtrand={mismatch*agauss(0,15m,1)} $ node capacitance sets 0.3 mA at 4 GHz
Np5 tap ring4 vddr vddr pmos_lvt l=20n nfin=430 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall at 0.3 V across the ring
Nn5 tap ring4 foot vss nmos_lvt l=20n nfin=370 delvtrand={mismatch*agauss(0,15m,1)} $ node capacitance sets 0.3 mA at 4 GHz

* RAIL CAPACITOR
Crail vddr foot {2p*cscale}

* BASE LEG
Nb1 foot nr base vss nmos_lvt l=20n nfin=70 delvtrand={mismatch*agauss(0,15m,1)} $ 35 Iu, sets the bottom of band 0
Nb2 base nr vss vss nmos_lvt l=20n nfin=70 delvtrand={mismatch*agauss(0,15m,1)} $ 35 Iu, sets the bottom of band 0

* BAND LEGS
Ns0 foot b0 leg0 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ fins follow the leg so the drop stays small
Nu0 leg0 nr mid0 vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ one band unit, 4 Iu
Nl0 mid0 nr vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ one band unit, 4 Iu
Ns1 foot b1 leg1 vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ fins follow the leg so the drop stays small
Nu1 leg1 nr mid1 vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ two band units
Nl1 mid1 nr vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ two band units
Ns2 foot b2 leg2 vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ fins follow the leg so the drop stays small
Nu2 leg2 nr mid2 vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ four band units
Nl2 mid2 nr vss vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ four band units
Ns3 foot b3 leg3 vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ fins follow the leg so the drop stays small
Nu3 leg3 nr mid3 vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ eight band units
Nl3 mid3 nr vss vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ eight band units

* TUNING LEG
* Wide slvt keeps the leg conducting at vctrl = 0.20 V, which the slope at the bottom of the window needs.
Nt foot vctrl tune vss nmos_slvt l=20n nfin=240 delvtrand={mismatch*agauss(0,15m,1)} $ about 30 uA at the bottom of the window
Rt tune vss {2.3k*rscale}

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
