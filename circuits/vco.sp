.subckt vco vddr vss en nr vref vctrl b0 b1 b2 b3 tap

* RING
* The first stage is a NAND with en. With en low ring1 is held high and the ring stands still with tap high.
Np1 ring1 tap vddr vddr pmos_lvt l=20n nfin=3800 delvtrand={mismatch*agauss(0,15m,1)} $ same pull-up as the inverters
Np1e ring1 en vddr vddr pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ holds ring1 against leakage only
Nn1 ring1 tap kick vss nmos_slvt l=20n nfin=3280 delvtrand={mismatch*agauss(0,15m,1)} $ slvt pair in series pulls down like one lvt device
Nn1e kick en foot vss nmos_slvt l=20n nfin=3280 delvtrand={mismatch*agauss(0,15m,1)} $ slvt pair in series pulls down like one lvt device
Np2 ring2 ring1 vddr vddr pmos_lvt l=20n nfin=3800 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn2 ring2 ring1 foot vss nmos_lvt l=20n nfin=3280 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 2.3 mA
Np3 ring3 ring2 vddr vddr pmos_lvt l=20n nfin=3800 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn3 ring3 ring2 foot vss nmos_lvt l=20n nfin=3280 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 2.3 mA
Np4 ring4 ring3 vddr vddr pmos_lvt l=20n nfin=3800 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn4 ring4 ring3 foot vss nmos_lvt l=20n nfin=3280 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 2.3 mA
Np5 tap ring4 vddr vddr pmos_lvt l=20n nfin=3800 delvtrand={mismatch*agauss(0,15m,1)} $ rise equal to fall with 0.3 V across the ring
Nn5 tap ring4 foot vss nmos_lvt l=20n nfin=3280 delvtrand={mismatch*agauss(0,15m,1)} $ fin capacitance puts 4 GHz near 2.3 mA

* RAIL CAPACITOR
* 8 pF, scaled with the ring, holds the dip of each ring edge near 15 mV. A larger value delays the start,
* because the foot must first charge it from vddr.
Crail vddr foot {8p*cscale}

* BASE LEG
* Every leg is a count of ring-leg units, the two-device stack of the bias's nr bank, drawn here as
* one stack of the summed fins. The base leg and one tail of the tuning pair set band 0.
Nbase_a foot nr base vss nmos_lvt l=20n nfin=392 delvtrand={mismatch*agauss(0,15m,1)/sqrt(196)} $ 196 ring-leg units of 2 fins, offset 15 mV / sqrt 196
Nbase_b base nr vss vss nmos_lvt l=20n nfin=392 delvtrand={mismatch*agauss(0,15m,1)/sqrt(196)} $ 196 ring-leg units of 2 fins, offset 15 mV / sqrt 196

* BAND LEGS
* Bit 0 switches 62 units. With fewer units a bit the band 7 to 8 step's mismatch would pass
* 1.5 nominal steps at 3 sigma.
Ns0 foot b0 leg0 vss nmos_slvt l=20n nfin=124 delvtrand={mismatch*agauss(0,15m,1)} $ two fins a unit, so it drops little
Nleg0_a leg0 nr leg0m vss nmos_lvt l=20n nfin=124 delvtrand={mismatch*agauss(0,15m,1)/sqrt(62)} $ 62 ring-leg units of 2 fins, offset 15 mV / sqrt 62
Nleg0_b leg0m nr vss vss nmos_lvt l=20n nfin=124 delvtrand={mismatch*agauss(0,15m,1)/sqrt(62)} $ 62 ring-leg units of 2 fins, offset 15 mV / sqrt 62
Ns1 foot b1 leg1 vss nmos_slvt l=20n nfin=248 delvtrand={mismatch*agauss(0,15m,1)} $ two fins a unit, so it drops little
Nleg1_a leg1 nr leg1m vss nmos_lvt l=20n nfin=248 delvtrand={mismatch*agauss(0,15m,1)/sqrt(124)} $ 124 ring-leg units of 2 fins, offset 15 mV / sqrt 124
Nleg1_b leg1m nr vss vss nmos_lvt l=20n nfin=248 delvtrand={mismatch*agauss(0,15m,1)/sqrt(124)} $ 124 ring-leg units of 2 fins, offset 15 mV / sqrt 124
Ns2 foot b2 leg2 vss nmos_slvt l=20n nfin=496 delvtrand={mismatch*agauss(0,15m,1)} $ two fins a unit, so it drops little
Nleg2_a leg2 nr leg2m vss nmos_lvt l=20n nfin=496 delvtrand={mismatch*agauss(0,15m,1)/sqrt(248)} $ 248 ring-leg units of 2 fins, offset 15 mV / sqrt 248
Nleg2_b leg2m nr vss vss nmos_lvt l=20n nfin=496 delvtrand={mismatch*agauss(0,15m,1)/sqrt(248)} $ 248 ring-leg units of 2 fins, offset 15 mV / sqrt 248
Ns3 foot b3 leg3 vss nmos_slvt l=20n nfin=992 delvtrand={mismatch*agauss(0,15m,1)} $ two fins a unit, so it drops little
Nleg3_a leg3 nr leg3m vss nmos_lvt l=20n nfin=992 delvtrand={mismatch*agauss(0,15m,1)/sqrt(496)} $ 496 ring-leg units of 2 fins, offset 15 mV / sqrt 496
Nleg3_b leg3m nr vss vss nmos_lvt l=20n nfin=992 delvtrand={mismatch*agauss(0,15m,1)/sqrt(496)} $ 496 ring-leg units of 2 fins, offset 15 mV / sqrt 496

* TUNING PAIR
* vctrl steers the two tails between the foot and vddr across Rt. At vctrl = vref the foot takes one
* tail, so the leg's current follows the nr unit over temperature like the other legs.
Nt foot vctrl ta vss nmos_slvt l=20n nfin=1120 delvtrand={mismatch*agauss(0,15m,1)} $ wide, so the tail keeps headroom at the window's bottom
Ntr vddr vref tb vss nmos_slvt l=20n nfin=1120 delvtrand={mismatch*agauss(0,15m,1)} $ as nt
Rt ta tb {360*rscale} $ degeneration, with the pair's 2/gm sets Kv
Nta_a ta nr tam vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ 160 ring-leg units of 2 fins, offset 15 mV / sqrt 160
Nta_b tam nr vss vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ 160 ring-leg units of 2 fins, offset 15 mV / sqrt 160
Ntb_a tb nr tbm vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ 160 ring-leg units of 2 fins, offset 15 mV / sqrt 160
Ntb_b tbm nr vss vss nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ 160 ring-leg units of 2 fins, offset 15 mV / sqrt 160

* WIRE LOADS
Cw_ring1 ring1 vss {0.15f*wire}
Cw_ring2 ring2 vss {0.15f*wire}
Cw_ring3 ring3 vss {0.15f*wire}
Cw_ring4 ring4 vss {0.15f*wire}
Cw_kick kick vss {0.15f*wire}
Cw_foot foot vss {0.15f*wire}
Cw_base base vss {196*0.15f*wire}
Cw_leg0 leg0 vss {0.15f*wire}
Cw_leg0m leg0m vss {62*0.15f*wire}
Cw_leg1 leg1 vss {0.15f*wire}
Cw_leg1m leg1m vss {124*0.15f*wire}
Cw_leg2 leg2 vss {0.15f*wire}
Cw_leg2m leg2m vss {248*0.15f*wire}
Cw_leg3 leg3 vss {0.15f*wire}
Cw_leg3m leg3m vss {496*0.15f*wire}
Cw_ta ta vss {0.15f*wire}
Cw_tb tb vss {0.15f*wire}
Cw_tam tam vss {160*0.15f*wire}
Cw_tbm tbm vss {160*0.15f*wire}

.ends vco
