.subckt komring vdd vddr vss bias_en byp ldo_en ldo_bypass vco_en pump_en rstb ref hold_lo hold_mid hold_hi
+ b0 b1 b2 b3 d0 d1 d2 d3 m0 m1 m2 m3 clk_en clkout fb vctrl

* BIAS AND LOOP
xbias vdd vss bias_en byp nb pb nr vref bias
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss pump_en up upb dn dnb d0 d1 d2 d3 nb pb vctrl cp
xlpf vctrl vc1 vss lpf
xpreset vdd vss hold_lo hold_mid hold_hi vctrl vc1 vpreset

* RING SUPPLY
* vddr feeds the regulator, and the ring runs on its output vring.
xldo vddr vss ldo_en byp ldo_bypass nb vring ldo

* OSCILLATOR AND DIVIDERS
xvco vring vss vco_en nr vref vctrl b0 b1 b2 b3 tap vco
xbuf vdd vss tap clk_en clkout divclk vcobuf
xdiv2 vdd vss divclk rstb q div2
xdivn vdd vss q rstb m0 m1 m2 m3 fb divn

* WIRE LOADS
Cw_nb nb vss {0.15f*wire}
Cw_pb pb vss {0.15f*wire}
Cw_nr nr vss {0.15f*wire}
Cw_vref vref vss {0.15f*wire}
Cw_vring vring vss {0.15f*wire}
Cw_up up vss {0.15f*wire}
Cw_upb upb vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_dnb dnb vss {0.15f*wire}
Cw_vc1 vc1 vss {0.15f*wire}
Cw_tap tap vss {0.15f*wire}
Cw_divclk divclk vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_fb fb vss {0.15f*wire}
Cw_vctrl vctrl vss {0.15f*wire}
.ends komring
