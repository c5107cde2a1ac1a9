.subckt vpreset vdd vss hold_lo hold_mid hold_hi vctrl vc1
Bctrl vctrl vss I = (u(v(hold_lo,vss)-{vdd/2})*(v(vctrl,vss)-0.37*v(vdd,vss))
+ + u(v(hold_mid,vss)-{vdd/2})*(v(vctrl,vss)-0.5*v(vdd,vss))
+ + u(v(hold_hi,vss)-{vdd/2})*(v(vctrl,vss)-0.63*v(vdd,vss)))/1k
Bc1 vc1 vss I = (u(v(hold_lo,vss)-{vdd/2})*(v(vc1,vss)-0.37*v(vdd,vss))
+ + u(v(hold_mid,vss)-{vdd/2})*(v(vc1,vss)-0.5*v(vdd,vss))
+ + u(v(hold_hi,vss)-{vdd/2})*(v(vc1,vss)-0.63*v(vdd,vss)))/1k
.ends vpreset
