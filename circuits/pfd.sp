.subckt pfd vdd vss ref fb up upb dn dnb

* UP FLIP-FLOP
* qup and qdn are the flip-flop states (high while the pump half is on), qupb and qdnb their complements.
* armup and armdn float low after a reset until the input falls. The rvt pull-ups leak less than the
* lvt pull-down, so the node cannot drift up and set the flip-flop without an edge.
N1 prearmup ref vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ rearm has the whole low phase, rvt keeps the released arm node from leaking up
N2 armup rst prearmup vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ blocks the rearm during reset
N3 armup rst vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: clears arm quickly against the keeper
N4 armup qupb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ keeper, holds arm high while the flip-flop is set
N5 qupb armup vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four fins: fast return to idle after reset, against the keeper
N6 qupb ref stackup vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: sets the flip-flop quickly against the keeper
N7 stackup armup vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N8 qupb qup vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for the idle state
N9 qupb qup vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for a set state that outlasts the input pulse
N10 qup qupb vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives the upb or dnb driver, the reset gate and the keepers
N11 qup qupb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives the upb or dnb driver, the reset gate and the keepers

* UP OUTPUTS
N12 upb qup vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire
N13 upb qup vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire
N14 passup vdd qupb vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, one fin matches the loaded state inverter
N15 passup vss qupb vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, one fin matches the loaded state inverter
N16 up passup vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire
N17 up passup vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire

* DN FLIP-FLOP
N18 prearmdn fb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ rearm has the whole low phase, rvt keeps the released arm node from leaking up
N19 armdn rst prearmdn vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ blocks the rearm during reset
N20 armdn rst vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: clears arm quickly against the keeper
N21 armdn qdnb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ keeper, holds arm high while the flip-flop is set
N22 qdnb armdn vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,15m,1)} $ four fins: fast return to idle after reset, against the keeper
N23 qdnb fb stackdn vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: sets the flip-flop quickly against the keeper
N24 stackdn armdn vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N25 qdnb qdn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for the idle state
N26 qdnb qdn vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for a set state that outlasts the input pulse
N27 qdn qdnb vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives the upb or dnb driver, the reset gate and the keepers
N28 qdn qdnb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives the upb or dnb driver, the reset gate and the keepers

* DN OUTPUTS
N29 dnb qdn vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire
N30 dnb qdn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire
N31 passdn vdd qdnb vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, one fin matches the loaded state inverter
N32 passdn vss qdnb vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, one fin matches the loaded state inverter
N33 dn passdn vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire
N34 dn passdn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: drives a pump switch pair and its wire

* RESET
N35 clear qup rstn vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ three fins: fast, so the delay stays in the inverters below
N36 rstn qdn vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N37 clear qup vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches the pull-down stack
N38 clear qdn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ matches the pull-down stack
N39 delay1 clear vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one fin: three of these stretch the overlap to about 30 ps of full drive
N40 delay1 clear vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one fin: three of these stretch the overlap to about 30 ps of full drive
N41 delay2 delay1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one fin: three of these stretch the overlap to about 30 ps of full drive
N42 delay2 delay1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one fin: three of these stretch the overlap to about 30 ps of full drive
N43 rst delay2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one fin: three of these stretch the overlap to about 30 ps of full drive
N44 rst delay2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ one fin: three of these stretch the overlap to about 30 ps of full drive

Cw_prearmup prearmup vss {0.15f*wire}
Cw_armup armup vss {0.15f*wire}
Cw_stackup stackup vss {0.15f*wire}
Cw_qupb qupb vss {0.15f*wire}
Cw_qup qup vss {0.15f*wire}
Cw_passup passup vss {0.15f*wire}
Cw_prearmdn prearmdn vss {0.15f*wire}
Cw_armdn armdn vss {0.15f*wire}
Cw_stackdn stackdn vss {0.15f*wire}
Cw_qdnb qdnb vss {0.15f*wire}
Cw_qdn qdn vss {0.15f*wire}
Cw_passdn passdn vss {0.15f*wire}
Cw_clear clear vss {0.15f*wire}
Cw_rstn rstn vss {0.15f*wire}
Cw_delay1 delay1 vss {0.15f*wire}
Cw_delay2 delay2 vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
.ends pfd
