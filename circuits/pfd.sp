.subckt pfd vdd vss ref fb up upb dn dnb

* UP FLIP-FLOP
N1 prearmup ref vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ rearm has the whole low phase, rvt keeps the released arm node from leaking up
N2 armup rst prearmup vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ blocks the rearm during reset
N3 armup rst vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ clears arm quickly, sets the reset share of the overlap
N4 armup qupb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ keeper, holds arm high while the flip-flop is set
N5 qupb armup vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ returns the state to idle after reset
N6 qupb ref setup vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ sets the flip-flop on the rising edge
N7 setup armup vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N8 qupb qup vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for the idle state
N9 qupb qup vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for a set state that outlasts the input pulse
N10 qup qupb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ state inverter, also feeds the reset gate
N11 qup qupb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ state inverter, also feeds the reset gate

* UP OUTPUTS
N12 upb qup vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair
N13 upb qup vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair
N14 passup vdd qupb vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, matches the state inverter delay
N15 passup vss qupb vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, matches the state inverter delay
N16 up passup vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair
N17 up passup vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair

* DN FLIP-FLOP
N18 prearmdn fb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ rearm has the whole low phase, rvt keeps the released arm node from leaking up
N19 armdn rst prearmdn vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ blocks the rearm during reset
N20 armdn rst vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ clears arm quickly, sets the reset share of the overlap
N21 armdn qdnb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ keeper, holds arm high while the flip-flop is set
N22 qdnb armdn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ returns the state to idle after reset
N23 qdnb fb setdn vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ sets the flip-flop on the rising edge
N24 setdn armdn vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N25 qdnb qdn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for the idle state
N26 qdnb qdn vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ weak keeper for a set state that outlasts the input pulse
N27 qdn qdnb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ state inverter, also feeds the reset gate
N28 qdn qdnb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ state inverter, also feeds the reset gate

* DN OUTPUTS
N29 dnb qdn vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair
N30 dnb qdn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair
N31 passdn vdd qdnb vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, matches the state inverter delay
N32 passdn vss qdnb vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ always-on pass gate, matches the state inverter delay
N33 dn passdn vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair
N34 dn passdn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,15m,1)} $ drives a pump switch pair

* RESET
N35 clear qup rstn vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ both flip-flops set
N36 rstn qdn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ matches its series partner
N37 clear qup vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset gate pull-up
N38 clear qdn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset gate pull-up
N39 rst clear vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset delay
N40 rst clear vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ reset delay

Cw_prearmup prearmup vss {0.15f*wire}
Cw_armup armup vss {0.15f*wire}
Cw_setup setup vss {0.15f*wire}
Cw_qupb qupb vss {0.15f*wire}
Cw_qup qup vss {0.15f*wire}
Cw_passup passup vss {0.15f*wire}
Cw_prearmdn prearmdn vss {0.15f*wire}
Cw_armdn armdn vss {0.15f*wire}
Cw_setdn setdn vss {0.15f*wire}
Cw_qdnb qdnb vss {0.15f*wire}
Cw_qdn qdn vss {0.15f*wire}
Cw_passdn passdn vss {0.15f*wire}
Cw_clear clear vss {0.15f*wire}
Cw_rstn rstn vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
.ends pfd
