* ldo: the search's largest load step (band 8 to band 12 at vdd/2 and back) on the settled regulator.
* Cases: Cout 0.8/1.2, every amplifier at the offset vos.
.include $HEADER
.include $NETLIST
.include $LDO
.param mismatch=0
.param iload_from=3.4m iload_to=4.3m vos=0 t_up=20n t_down=170n edge=100p
Vdd vdd 0 {vdd}
Vin vin 0 {vdd}
Ven en 0 {vdd}
Vbyp byp 0 0
xbias vdd 0 en byp nb pb nr vref bias
x_cl_o0 vin 0 en byp 0 nb vout_cl_o0 fo_cl_o0 fo_cl_o0 ldo_x cmul=0.8 vos={vos}
Il_cl_o0 vout_cl_o0 0 PWL(0 {iload_from} {t_up} {iload_from} {t_up+edge} {iload_to} {t_down} {iload_to} {t_down+edge} {iload_from})
x_ch_o0 vin 0 en byp 0 nb vout_ch_o0 fo_ch_o0 fo_ch_o0 ldo_x cmul=1.2 vos={vos}
Il_ch_o0 vout_ch_o0 0 PWL(0 {iload_from} {t_up} {iload_from} {t_up+edge} {iload_to} {t_down} {iload_to} {t_down+edge} {iload_from})
.control
set num_threads=1
tran 20p 320n 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.dat v(vout_cl_o0) v(vout_ch_o0)
.endc
.end
