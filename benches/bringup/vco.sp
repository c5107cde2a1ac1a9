.subckt vco vddr vss en nr vref vctrl b0 b1 b2 b3 tap
* phase in cycles on a 1 F integrator; 222 MHz a unit, base of 9 units, 4 units of tuning
Bfreq 0 phase I = u(v(en,vss)-{vdd/2}) * 222e6 * (1 + 0.3*(v(vddr,vss)-{vdd})/{vdd})
+ * (9 + u(v(b0,vss)-{vdd/2}) + 2*u(v(b1,vss)-{vdd/2}) + 4*u(v(b2,vss)-{vdd/2}) + 8*u(v(b3,vss)-{vdd/2})
+ + 4*(v(vctrl,vss)-0.2)/0.3)
Cphase phase 0 1
Rphase phase 0 1t
Btap tap vss V = v(vddr,vss)*0.5*(1 + tanh(8*sin(6.283185307*v(phase))))
.ends vco
