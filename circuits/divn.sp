.subckt divn vdd vss clk rstb m0 m1 m2 m3 fb

* MODE DECODE
N1 m1b m1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static select, minimum size
N2 m1b m1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ static select, minimum size
N3 rst rstb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ drives five reset gates
N4 rst rstb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives five reset gates

* FEEDBACK GATE AND FIRST STAGE
N5 a1 p3 tap3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ feedback tap, speed of the low-phase evaluation
N6 tap3 m2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ static select in series with the tap
N7 a1 a5 tap4 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ feedback tap, speed of the low-phase evaluation
N8 tap4 m0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ static select in series with the tap
N9 tap4 m1b vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ static select in series with the tap
N10 a1 p5 tap5 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ feedback tap, speed of the low-phase evaluation
N11 tap5 m3 sel5 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ static select in series with the tap
N12 sel5 m0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ static select in series with the tap
N13 sel5 m1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ static select in series with the tap
N14 up3 p3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ feedback tap
N15 up3 m2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the chain is up to six deep
N16 up4 a5 up3 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ feedback tap
N17 bypass4 m0 up3 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the chain is up to six deep
N18 up4 m1b bypass4 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the chain is up to six deep
N19 up5 p5 up4 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ feedback tap
N20 up5 m3 up4 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the chain is up to six deep
N21 bypass5 m0 up4 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the chain is up to six deep
N22 up5 m1 bypass5 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ static bypass, wide because the chain is up to six deep
N23 a1 clk up5 vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ clocked pull-up at the end of the chain

* STAGE 1 LATCH
N24 b1 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge in the low phase
N25 b1 a1 mid1 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: b must fall before the output dips
N26 mid1 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N27 p1 b1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-up
N28 p1 clk low1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-down
N29 low1 b1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N30 p1 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only, clock stopped low

* STAGE 2 INPUT
N31 in2 p1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ low-phase evaluation at 3.6 GHz
N32 a2 clk in2 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N33 a2 p1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ single device, fast enough

* STAGE 2 LATCH
N34 b2 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge in the low phase
N35 b2 a2 mid2 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: b must fall before the output dips
N36 mid2 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N37 p2 b2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-up
N38 p2 clk low2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-down
N39 low2 b2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N40 p2 rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only, clock stopped low

* STAGE 3 INPUT
N41 in3 p2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ low-phase evaluation at 3.6 GHz
N42 a3 clk in3 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N43 a3 p2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ single device, fast enough

* STAGE 3 LATCH
N44 b3 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge in the low phase
N45 b3 a3 mid3 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: b must fall before the output dips
N46 mid3 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N47 p3 b3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-up
N48 p3 clk low3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-down
N49 low3 b3 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N50 p3 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only, clock stopped low

* STAGE 4 INPUT
N51 in4 p3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ low-phase evaluation at 3.6 GHz
N52 a4 clk in4 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N53 a4 p3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ single device, fast enough

* STAGE 4 LATCH
N54 b4 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge in the low phase
N55 b4 a4 mid4 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: b must fall before the output dips
N56 mid4 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N57 p4 b4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-up
N58 p4 clk low4 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-down
N59 low4 b4 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N60 p4 rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only, clock stopped low

* STAGE 5 INPUT
N61 in5 p4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ low-phase evaluation at 3.6 GHz
N62 a5 clk in5 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N63 a5 p4 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ two fins: a5 also drives the feedback tap

* STAGE 5 LATCH
N64 b5 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ precharge in the low phase
N65 b5 a5 mid5 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: b must fall before the output dips
N66 mid5 clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N67 p5 b5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-up
N68 p5 clk low5 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ output pull-down
N69 low5 b5 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N70 p5 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset only, clock stopped low

* OUTPUT
N71 fb p2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives the detector input
N72 fb p2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ drives the detector input

Cw_m1b m1b vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_tap3 tap3 vss {0.15f*wire}
Cw_tap4 tap4 vss {0.15f*wire}
Cw_tap5 tap5 vss {0.15f*wire}
Cw_sel5 sel5 vss {0.15f*wire}
Cw_up3 up3 vss {0.15f*wire}
Cw_up4 up4 vss {0.15f*wire}
Cw_bypass4 bypass4 vss {0.15f*wire}
Cw_up5 up5 vss {0.15f*wire}
Cw_bypass5 bypass5 vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_p1 p1 vss {0.15f*wire}
Cw_low1 low1 vss {0.15f*wire}
Cw_in2 in2 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_p2 p2 vss {0.15f*wire}
Cw_low2 low2 vss {0.15f*wire}
Cw_in3 in3 vss {0.15f*wire}
Cw_a3 a3 vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_p3 p3 vss {0.15f*wire}
Cw_low3 low3 vss {0.15f*wire}
Cw_in4 in4 vss {0.15f*wire}
Cw_a4 a4 vss {0.15f*wire}
Cw_b4 b4 vss {0.15f*wire}
Cw_mid4 mid4 vss {0.15f*wire}
Cw_p4 p4 vss {0.15f*wire}
Cw_low4 low4 vss {0.15f*wire}
Cw_in5 in5 vss {0.15f*wire}
Cw_a5 a5 vss {0.15f*wire}
Cw_b5 b5 vss {0.15f*wire}
Cw_mid5 mid5 vss {0.15f*wire}
Cw_p5 p5 vss {0.15f*wire}
Cw_low5 low5 vss {0.15f*wire}
.ends divn
