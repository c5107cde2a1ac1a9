.subckt cp vdd vss en up upb dn dnb d0 d1 d2 d3 nb pb vctrl

* UP SOURCES
* Each source is a group of columns of four slvt devices in series, the shape of a pb bank column
* at Iu/2, which the series stack keeps out of weak inversion. The columns of a group share their
* internal nodes, so each row of a group is one device of the columns' summed fins.
Nub_a ub_1 pb vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nub_b ub_2 pb ub_1 vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nub_c ub_3 pb ub_2 vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nub_d us pb ub_3 vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nu0_a u0_1 pb vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nu0_b u0_2 pb u0_1 vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nu0_c u0_3 pb u0_2 vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nu0_d us0 pb u0_3 vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 pb columns of 2 fins, offset 15 mV / sqrt 2
Nu0_sw us d0b us0 vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ 3 fins keep the drop to a few mV, rvt for leakage
Nu1_a u1_1 pb vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 pb columns of 2 fins, offset 15 mV / sqrt 4
Nu1_b u1_2 pb u1_1 vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 pb columns of 2 fins, offset 15 mV / sqrt 4
Nu1_c u1_3 pb u1_2 vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 pb columns of 2 fins, offset 15 mV / sqrt 4
Nu1_d us1 pb u1_3 vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 pb columns of 2 fins, offset 15 mV / sqrt 4
Nu1_sw us d1b us1 vdd pmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,15m,1)} $ 6 fins keep the drop to a few mV, rvt for leakage
Nu2_a u2_1 pb vdd vdd pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 pb columns of 2 fins, offset 15 mV / sqrt 8
Nu2_b u2_2 pb u2_1 vdd pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 pb columns of 2 fins, offset 15 mV / sqrt 8
Nu2_c u2_3 pb u2_2 vdd pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 pb columns of 2 fins, offset 15 mV / sqrt 8
Nu2_d us2 pb u2_3 vdd pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 pb columns of 2 fins, offset 15 mV / sqrt 8
Nu2_sw us d2b us2 vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,15m,1)} $ 12 fins keep the drop to a few mV, rvt for leakage
Nu3_a u3_1 pb vdd vdd pmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 pb columns of 4 fins, offset 15 mV / sqrt 8
Nu3_b u3_2 pb u3_1 vdd pmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 pb columns of 4 fins, offset 15 mV / sqrt 8
Nu3_c u3_3 pb u3_2 vdd pmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 pb columns of 4 fins, offset 15 mV / sqrt 8
Nu3_d us3 pb u3_3 vdd pmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 pb columns of 4 fins, offset 15 mV / sqrt 8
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
Ndb_a db_1 nb vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Ndb_b db_2 nb db_1 vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Ndb_c db_3 nb db_2 vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Ndb_d ds nb db_3 vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ base, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Nd0_a d0_1 nb vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Nd0_b d0_2 nb d0_1 vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Nd0_c d0_3 nb d0_2 vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Nd0_d ds0 nb d0_3 vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)/sqrt(2)} $ weight 1, 2 nb columns of 1 fin, offset 15 mV / sqrt 2
Nd0_sw ds d0 ds0 vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ 3 fins keep the drop to a few mV, rvt for leakage
Nd1_a d1_1 nb vss vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 nb columns of 1 fin, offset 15 mV / sqrt 4
Nd1_b d1_2 nb d1_1 vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 nb columns of 1 fin, offset 15 mV / sqrt 4
Nd1_c d1_3 nb d1_2 vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 nb columns of 1 fin, offset 15 mV / sqrt 4
Nd1_d ds1 nb d1_3 vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ weight 2, 4 nb columns of 1 fin, offset 15 mV / sqrt 4
Nd1_sw ds d1 ds1 vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,15m,1)} $ 6 fins keep the drop to a few mV, rvt for leakage
Nd2_a d2_1 nb vss vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 nb columns of 1 fin, offset 15 mV / sqrt 8
Nd2_b d2_2 nb d2_1 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 nb columns of 1 fin, offset 15 mV / sqrt 8
Nd2_c d2_3 nb d2_2 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 nb columns of 1 fin, offset 15 mV / sqrt 8
Nd2_d ds2 nb d2_3 vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 4, 8 nb columns of 1 fin, offset 15 mV / sqrt 8
Nd2_sw ds d2 ds2 vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,15m,1)} $ 12 fins keep the drop to a few mV, rvt for leakage
Nd3_a d3_1 nb vss vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 nb columns of 2 fins, offset 15 mV / sqrt 8
Nd3_b d3_2 nb d3_1 vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 nb columns of 2 fins, offset 15 mV / sqrt 8
Nd3_c d3_3 nb d3_2 vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 nb columns of 2 fins, offset 15 mV / sqrt 8
Nd3_d ds3 nb d3_3 vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)/sqrt(8)} $ weight 8, 8 nb columns of 2 fins, offset 15 mV / sqrt 8
Nd3_sw ds d3 ds3 vss nmos_rvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ 24 fins keep the drop to a few mV, rvt for leakage

* CASCODES
* The sources sit near the edge of saturation, where a cascode's offset moves their drain and so
* their current. Each cascode is 16 repeated units, which average its offset.
Nuc ua vcp us vdd pmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)/sqrt(16)} $ 16 units of 4 fins, offset 15 mV / sqrt 16, in weak inversion up to code 15, rvt for leakage
Ndc da vcn ds vss nmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,15m,1)/sqrt(16)} $ 16 units of 4 fins, offset 15 mV / sqrt 16, as uc

* STEERING
Nup_out vctrl upb ua vdd pmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ low drop at the top of the window, and reverse biased when off
Nup_dump dump up ua vdd pmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ twin of up_out, so ua does not move when the current is steered
Ndn_out vctrl dn da vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ as up_out
Ndn_dump dump dnb da vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,15m,1)} $ as up_dump

* CASCODE BIAS
* A divider sets the drop across the sources as a fraction of vdd. The replica diodes run at the
* cascode fin current of code 7, and a replica current error moves the drop by a few mV only.
Rup_top vdd cbm {11.5k*rscale}
Rup_bot cbm vss {51k*rscale}
Ncb_diode vcp vcp cbm vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ 4 units of 1 fin, offset 15 mV / sqrt 4, cascode fin current at code 7
Ncb_sink_a vcp_1 nb vss vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one nb column, Iu/2
Ncb_sink_b vcp_2 nb vcp_1 vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one nb column, Iu/2
Ncb_sink_c vcp_3 nb vcp_2 vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one nb column, Iu/2
Ncb_sink_d vcp nb vcp_3 vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one nb column, Iu/2
Ncb_unit_a cbu_1 pb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one pb column, Iu/2
Ncb_unit_b cbu_2 pb cbu_1 vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one pb column, Iu/2
Ncb_unit_c cbu_3 pb cbu_2 vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one pb column, Iu/2
Ncb_unit_d cbu pb cbu_3 vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one pb column, drain held like an up source
Ncb_casc vcn vcp cbu vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ 4 units of 1 fin, offset 15 mV / sqrt 4, as cb_diode, and off with vcp
Ncb_ndiode vcn vcn cbn vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)/sqrt(4)} $ 4 units of 1 fin, offset 15 mV / sqrt 4, as cb_diode
Rdown_top vdd cbn {51.5k*rscale}
Rdown_bot cbn vss {11k*rscale}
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
Cw_ub_1 ub_1 vss {0.15f*wire}
Cw_ub_2 ub_2 vss {0.15f*wire}
Cw_ub_3 ub_3 vss {0.15f*wire}
Cw_us us vss {0.15f*wire}
Cw_u0_1 u0_1 vss {0.15f*wire}
Cw_u0_2 u0_2 vss {0.15f*wire}
Cw_u0_3 u0_3 vss {0.15f*wire}
Cw_us0 us0 vss {0.15f*wire}
Cw_u1_1 u1_1 vss {0.15f*wire}
Cw_u1_2 u1_2 vss {0.15f*wire}
Cw_u1_3 u1_3 vss {0.15f*wire}
Cw_us1 us1 vss {0.15f*wire}
Cw_u2_1 u2_1 vss {0.15f*wire}
Cw_u2_2 u2_2 vss {0.15f*wire}
Cw_u2_3 u2_3 vss {0.15f*wire}
Cw_us2 us2 vss {0.15f*wire}
Cw_u3_1 u3_1 vss {0.15f*wire}
Cw_u3_2 u3_2 vss {0.15f*wire}
Cw_u3_3 u3_3 vss {0.15f*wire}
Cw_us3 us3 vss {0.15f*wire}
Cw_d0b d0b vss {0.15f*wire}
Cw_d1b d1b vss {0.15f*wire}
Cw_d2b d2b vss {0.15f*wire}
Cw_d3b d3b vss {0.15f*wire}
Cw_db_1 db_1 vss {0.15f*wire}
Cw_db_2 db_2 vss {0.15f*wire}
Cw_db_3 db_3 vss {0.15f*wire}
Cw_ds ds vss {0.15f*wire}
Cw_d0_1 d0_1 vss {0.15f*wire}
Cw_d0_2 d0_2 vss {0.15f*wire}
Cw_d0_3 d0_3 vss {0.15f*wire}
Cw_ds0 ds0 vss {0.15f*wire}
Cw_d1_1 d1_1 vss {0.15f*wire}
Cw_d1_2 d1_2 vss {0.15f*wire}
Cw_d1_3 d1_3 vss {0.15f*wire}
Cw_ds1 ds1 vss {0.15f*wire}
Cw_d2_1 d2_1 vss {0.15f*wire}
Cw_d2_2 d2_2 vss {0.15f*wire}
Cw_d2_3 d2_3 vss {0.15f*wire}
Cw_ds2 ds2 vss {0.15f*wire}
Cw_d3_1 d3_1 vss {0.15f*wire}
Cw_d3_2 d3_2 vss {0.15f*wire}
Cw_d3_3 d3_3 vss {0.15f*wire}
Cw_ds3 ds3 vss {0.15f*wire}
Cw_vcp_1 vcp_1 vss {0.15f*wire}
Cw_vcp_2 vcp_2 vss {0.15f*wire}
Cw_vcp_3 vcp_3 vss {0.15f*wire}
Cw_cbu_1 cbu_1 vss {0.15f*wire}
Cw_cbu_2 cbu_2 vss {0.15f*wire}
Cw_cbu_3 cbu_3 vss {0.15f*wire}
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
