.subckt cp vdd vss en up upb dn dnb d0 d1 d2 d3 nb pb vctrl
Bcp vdd vctrl I = {3.5u*(vdd/0.7)/rscale}*u(v(en,vss)-{vdd/2})
+ * (1 + u(v(d0,vss)-{vdd/2}) + 2*u(v(d1,vss)-{vdd/2}) + 4*u(v(d2,vss)-{vdd/2}) + 8*u(v(d3,vss)-{vdd/2}))
+ * (v(up,vss) - v(dn,vss))/{vdd}
.ends cp
