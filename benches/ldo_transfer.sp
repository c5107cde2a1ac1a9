* ldo: vin to vout from 1 kHz to 1 GHz at one load, one .ac run
.include $HEADER
.include $NETLIST
.include $LDO
.param mismatch=0
.param iload=3m cmul=1
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbyp byp 0 0
xbias vdd 0 en byp nb pb nr vref bias
Vin vin 0 dc {vdd} ac 1
x_n vin 0 en byp 0 nb vout_n fo_n fo_n ldo_x cmul={cmul*cscale} vos=0
Il vout_n 0 {iload}
.control
set num_threads=1
ac dec 20 1k 1g
let re_vout = real(v(vout_n))
let im_vout = imag(v(vout_n))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata transfer.dat re_vout im_vout
.endc
.end
