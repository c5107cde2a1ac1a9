.subckt lpf vctrl vc1 vss
R1 vctrl vc1 {8k*rscale}
C1 vc1 vss {18p*cscale}
C2 vctrl vss {18p/29*cscale}
.ends lpf
