.subckt ldo vin vss en byp bypass nb vout

* The ring's regulator. A PMOS pass device from vin to vout, an NMOS-pair amplifier on vin that
* compares a divided vout with a low-passed fraction of vin, and Cout. The loop is output-dominant:
* Cout's pole sets the crossover and the amplifier's pole on the pass gate sits above it. The
* amplifier's load is referred to vin, so the pass gate follows vin at high frequency. Nothing here
* uses vdd: the logic inputs (en, byp, bypass) drive gates only, and the inverters run on vin.

* CONTROL
* enb = not en; aon = en and not bypass, which runs the amplifier.
Nc_enp enb en vin vin pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)}
Nc_enn enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)}
Nc_ap1 aon_1 enb vin vin pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ NOR of enb and bypass
Nc_ap2 aon bypass aon_1 vin pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ as c_ap1
Nc_an1 aon enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as c_ap1
Nc_an2 aon bypass vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ as c_ap1

* REFERENCE
* A fraction of vin through a low-pass of Rf Cref (16 us; 10.2 us at the fast corners, where rscale
* and cscale are 0.8). The divider is switched on by rdy, once the bias's nb carries current (so with
* en low, or before the bias is up, the reference sits at zero): a reference that ran ahead of the
* amplifier made the loop catch up at the pass device's full current (32 mA at tt). byp closes Nbyp,
* so Cref charges through the divider's own 12.5 kOhm: a start ramp of 25 ns (16 to 36 ns over the
* corners) that sets the inrush.
Nr_rdy_a rdy_1 nb vss vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ 8 nb bank columns of 1 fin, about 14 uA
Nr_rdy_b rdy_2 nb rdy_1 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ as r_rdy_a
Nr_rdy_c rdy_3 nb rdy_2 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ as r_rdy_a
Nr_rdy_d rdy nb rdy_3 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ as r_rdy_a
Rr_rdy vin rdy {50k*rscale} $ rdy falls once the columns carry half their current
Nr_sw vh_t rdy vin vin pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ the divider's switch
Rr_top vh_t vh {20.2k*rscale}
Rr_bot vh vss {32.9k*rscale}
Rf vh vref {8meg*rscale}
Cref vref vss {2p*cscale}
Nbyp vh byp vref vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ the bypass, as the bias's nr bypass

* FEEDBACK DIVIDER
* vout's fraction 0.700 against vin's 0.6196 puts vout at 0.885 vin (a drop of 76 to 85 mV before the
* load's share). The capacitors make it flat to high frequency.
Rd_top vout fb {30k*rscale}
Rd_bot fb vss {70k*rscale}
Cd_top vout fb {50f*cscale}
Cd_bot fb vss {20f*cscale}

* AMPLIFIER
* Tail: copies of the bias's nb bank column (four slvt in series at Iu/2), 160 columns, about 0.28 mA.
Na_t1 at_1 nb vss vss nmos_slvt l=20n nfin=160 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ 160 nb bank columns of 1 fin
Na_t2 at_2 nb at_1 vss nmos_slvt l=20n nfin=160 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ as a_t1
Na_t3 at_3 nb at_2 vss nmos_slvt l=20n nfin=160 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ as a_t1
Na_t4 at_4 nb at_3 vss nmos_slvt l=20n nfin=160 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ as a_t1
Na_sw at aon at_4 vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)} $ parks the amplifier
* Pair: vout's fraction on the diode side, so the pass gate rises with vout.
Na_fb ad fb at vss nmos_slvt l=20n nfin=256 delvtrand={mismatch*agauss(0,15m,1)/sqrt(256)} $ 256 units of 1 fin, offset 15 mV / sqrt 256
Na_ref pg vref at vss nmos_slvt l=20n nfin=256 delvtrand={mismatch*agauss(0,15m,1)/sqrt(256)} $ as a_fb
* Load on vin: a mirror of counted units.
Na_ld1 ad ad vin vin pmos_slvt l=20n nfin=128 delvtrand={mismatch*agauss(0,15m,1)/sqrt(64)} $ 64 units of 2 fins, offset 15 mV / sqrt 64
Na_ld2 pg ad vin vin pmos_slvt l=20n nfin=128 delvtrand={mismatch*agauss(0,15m,1)/sqrt(64)} $ as a_ld1
* Resistors beside the mirror set the gain and put the pass gate's pole above the crossover.
Ra_l1 ad vin {4k*rscale}
Ra_l2 pg vin {4k*rscale}

* PASS DEVICE
Np vout pg vin vin pmos_slvt l=20n nfin=2000 delvtrand={mismatch*agauss(0,15m,1)/sqrt(500)} $ 500 units of 4 fins, offset 15 mV / sqrt 500
Np_off pg en vin vin pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)} $ pass device off with en low
Np_by1 pg bypass pg_1 vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ bypass: pass gate to vss
Np_by2 pg_1 en vss vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)} $ as p_by1, only with en high

* OUTPUT CAPACITOR
Cout vout vss {300p*cscale}

* WIRE LOADS
Cw_enb enb vss {0.15f*wire}
Cw_aon aon vss {0.15f*wire}
Cw_aon_1 aon_1 vss {0.15f*wire}
Cw_vh_t vh_t vss {0.15f*wire}
Cw_rdy rdy vss {0.15f*wire}
Cw_rdy_1 rdy_1 vss {0.15f*wire}
Cw_rdy_2 rdy_2 vss {0.15f*wire}
Cw_rdy_3 rdy_3 vss {0.15f*wire}
Cw_vh vh vss {0.15f*wire}
Cw_vref vref vss {0.15f*wire}
Cw_fb fb vss {0.15f*wire}
Cw_at_1 at_1 vss {0.15f*wire}
Cw_at_2 at_2 vss {0.15f*wire}
Cw_at_3 at_3 vss {0.15f*wire}
Cw_at_4 at_4 vss {0.15f*wire}
Cw_at at vss {0.15f*wire}
Cw_ad ad vss {0.15f*wire}
Cw_pg pg vss {0.15f*wire}
Cw_pg_1 pg_1 vss {0.15f*wire}

.ends ldo
