.subckt divn vdd vss clk rstb m0 m1 m2 m3 fb

* MODE AND RESET
* Reset writes the all-zero Johnson state onto the stage nodes and wins only while clk is low, when
* they float. div2 holds q low in reset, so this is always the case in the loop.
N1 m1b m1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static select, minimum size
N2 m1b m1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static select, minimum size
N3 rst rstb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ drives three reset gates, no speed needed
N4 rst rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ drives three reset gates, no speed needed

* FEEDBACK GATE
* Taps by M: 6 stage3, 7 stage3 and stage4, 8 stage4, 9 stage4 and stage5, 10 stage5. With two taps the
* gate is a NOR of neighbouring stages, which drops one state from the Johnson sequence and gives the odd M.
* stage4 has the wrong polarity for the NOR, so its tap is sample5, which holds its inverse while clk is low.
N5 sample1 stage3 tap3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ tap, evaluates within the low phase
N6 tap3 m2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ select in series with the tap
N7 sample1 sample5 tap4 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ tap, evaluates within the low phase
N8 tap4 m0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ select in series with the tap
N9 tap4 m1b vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ select in series with the tap
N10 sample1 stage5 tap5 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ tap, evaluates within the low phase
N11 tap5 m3 tap5_select vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ select in series with the tap
N12 tap5_select m0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ select in series with the tap
N13 tap5_select m1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ select in series with the tap
N14 chain3 stage3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ tap, same strength as its pull-down
N15 chain3 m2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the pull-up is up to five deep
N16 chain4 sample5 chain3 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ tap, same strength as its pull-down
N17 bypass4 m0 chain3 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the pull-up is up to five deep
N18 chain4 m1b bypass4 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the pull-up is up to five deep
N19 chain5 stage5 chain4 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ tap, same strength as its pull-down
N20 chain5 m3 chain4 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the pull-up is up to five deep
N21 bypass5 m0 chain4 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the pull-up is up to five deep
N22 chain5 m1 bypass5 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the pull-up is up to five deep
N23 sample1 clk chain5 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ clocked end of the pull-up chain

* STAGE 1
N24 hold1 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge within the low phase
N25 hold1 sample1 hold_foot1 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: hold falls before the stage node dips
N26 hold_foot1 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N27 stage1 hold1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives stage 2
N28 stage1 clk stage_foot1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ kept weaker than the hold pull-down
N29 stage_foot1 hold1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N30 stage1 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset, only with clk low

* STAGE 2
N31 pull2 stage1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ evaluates within the low phase
N32 sample2 clk pull2 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N33 sample2 stage1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ single pull-down, fast enough
N34 hold2 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge within the low phase
N35 hold2 sample2 hold_foot2 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: hold falls before the stage node dips
N36 hold_foot2 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N37 stage2 hold2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives stage 3 and the output inverter
N38 stage2 clk stage_foot2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ kept weaker than the hold pull-down
N39 stage_foot2 hold2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N40 stage2 rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset, only with clk low

* STAGE 3
N41 pull3 stage2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ evaluates within the low phase
N42 sample3 clk pull3 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N43 sample3 stage2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ single pull-down, fast enough
N44 hold3 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge within the low phase
N45 hold3 sample3 hold_foot3 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: hold falls before the stage node dips
N46 hold_foot3 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N47 stage3 hold3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives stage 4 and a tap
N48 stage3 clk stage_foot3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ kept weaker than the hold pull-down
N49 stage_foot3 hold3 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N50 stage3 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset, only with clk low

* STAGE 4
N51 pull4 stage3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ evaluates within the low phase
N52 sample4 clk pull4 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N53 sample4 stage3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ single pull-down, fast enough
N54 hold4 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge within the low phase
N55 hold4 sample4 hold_foot4 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: hold falls before the stage node dips
N56 hold_foot4 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N57 stage4 hold4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives stage 5
N58 stage4 clk stage_foot4 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ kept weaker than the hold pull-down
N59 stage_foot4 hold4 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N60 stage4 rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset, only with clk low

* STAGE 5
N61 pull5 stage4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ evaluates within the low phase
N62 sample5 clk pull5 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N63 sample5 stage4 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins: sample5 also drives the stage4 tap
N64 hold5 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge within the low phase
N65 hold5 sample5 hold_foot5 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: hold falls before the stage node dips
N66 hold_foot5 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N67 stage5 hold5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives a tap
N68 stage5 clk stage_foot5 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ kept weaker than the hold pull-down
N69 stage_foot5 hold5 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N70 stage5 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset, only with clk low

* OUTPUT
* fb comes from stage2, which no tap loads, so its delay from clk is the same for every M.
N71 fb stage2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives the detector input
N72 fb stage2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives the detector input

Cw_m1b m1b vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_sample1 sample1 vss {0.15f*wire}
Cw_tap3 tap3 vss {0.15f*wire}
Cw_tap4 tap4 vss {0.15f*wire}
Cw_tap5 tap5 vss {0.15f*wire}
Cw_tap5_select tap5_select vss {0.15f*wire}
Cw_chain3 chain3 vss {0.15f*wire}
Cw_chain4 chain4 vss {0.15f*wire}
Cw_bypass4 bypass4 vss {0.15f*wire}
Cw_chain5 chain5 vss {0.15f*wire}
Cw_bypass5 bypass5 vss {0.15f*wire}
Cw_hold1 hold1 vss {0.15f*wire}
Cw_hold_foot1 hold_foot1 vss {0.15f*wire}
Cw_stage1 stage1 vss {0.15f*wire}
Cw_stage_foot1 stage_foot1 vss {0.15f*wire}
Cw_pull2 pull2 vss {0.15f*wire}
Cw_sample2 sample2 vss {0.15f*wire}
Cw_hold2 hold2 vss {0.15f*wire}
Cw_hold_foot2 hold_foot2 vss {0.15f*wire}
Cw_stage2 stage2 vss {0.15f*wire}
Cw_stage_foot2 stage_foot2 vss {0.15f*wire}
Cw_pull3 pull3 vss {0.15f*wire}
Cw_sample3 sample3 vss {0.15f*wire}
Cw_hold3 hold3 vss {0.15f*wire}
Cw_hold_foot3 hold_foot3 vss {0.15f*wire}
Cw_stage3 stage3 vss {0.15f*wire}
Cw_stage_foot3 stage_foot3 vss {0.15f*wire}
Cw_pull4 pull4 vss {0.15f*wire}
Cw_sample4 sample4 vss {0.15f*wire}
Cw_hold4 hold4 vss {0.15f*wire}
Cw_hold_foot4 hold_foot4 vss {0.15f*wire}
Cw_stage4 stage4 vss {0.15f*wire}
Cw_stage_foot4 stage_foot4 vss {0.15f*wire}
Cw_pull5 pull5 vss {0.15f*wire}
Cw_sample5 sample5 vss {0.15f*wire}
Cw_hold5 hold5 vss {0.15f*wire}
Cw_hold_foot5 hold_foot5 vss {0.15f*wire}
Cw_stage5 stage5 vss {0.15f*wire}
Cw_stage_foot5 stage_foot5 vss {0.15f*wire}
.ends divn
