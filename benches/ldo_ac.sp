* ldo: vin to vout (closed) and loop gain (broken at the pair's feedback gate), one op and one .ac
* Cases: load lo/hi x Cout 0.8/1.2, every amplifier at the offset vos; closed instances on vin_ac (ac 1),
* broken ones on vin_dc.
.include $HEADER
.include $NETLIST
.include $LDO
.param mismatch=0
.param iload_lo=1.6m iload_hi=5m vos=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbyp byp 0 0
xbias vdd 0 en byp nb pb nr vref bias
Vin_ac vin_ac 0 dc {vdd} ac 1
Vin_dc vin_dc 0 {vdd}
Vq_c_lo_cl_o0 vin_ac vin_c_lo_cl_o0 0
x_c_lo_cl_o0 vin_c_lo_cl_o0 0 en byp 0 nb vout_c_lo_cl_o0 fo_c_lo_cl_o0 fo_c_lo_cl_o0 ldo_x cmul=0.8 vos={vos}
Il_c_lo_cl_o0 vout_c_lo_cl_o0 0 {iload_lo}
Vq_b_lo_cl_o0 vin_dc vin_b_lo_cl_o0 0
x_b_lo_cl_o0 vin_b_lo_cl_o0 0 en byp 0 nb vout_b_lo_cl_o0 fo_b_lo_cl_o0 fi_b_lo_cl_o0 ldo_x cmul=0.8 vos={vos}
Il_b_lo_cl_o0 vout_b_lo_cl_o0 0 {iload_lo}
Lb_b_lo_cl_o0 fo_b_lo_cl_o0 fi_b_lo_cl_o0 1g
Cb_b_lo_cl_o0 fi_b_lo_cl_o0 inj_b_lo_cl_o0 1
Vinj_b_lo_cl_o0 inj_b_lo_cl_o0 0 dc 0 ac 1
Vq_c_lo_ch_o0 vin_ac vin_c_lo_ch_o0 0
x_c_lo_ch_o0 vin_c_lo_ch_o0 0 en byp 0 nb vout_c_lo_ch_o0 fo_c_lo_ch_o0 fo_c_lo_ch_o0 ldo_x cmul=1.2 vos={vos}
Il_c_lo_ch_o0 vout_c_lo_ch_o0 0 {iload_lo}
Vq_b_lo_ch_o0 vin_dc vin_b_lo_ch_o0 0
x_b_lo_ch_o0 vin_b_lo_ch_o0 0 en byp 0 nb vout_b_lo_ch_o0 fo_b_lo_ch_o0 fi_b_lo_ch_o0 ldo_x cmul=1.2 vos={vos}
Il_b_lo_ch_o0 vout_b_lo_ch_o0 0 {iload_lo}
Lb_b_lo_ch_o0 fo_b_lo_ch_o0 fi_b_lo_ch_o0 1g
Cb_b_lo_ch_o0 fi_b_lo_ch_o0 inj_b_lo_ch_o0 1
Vinj_b_lo_ch_o0 inj_b_lo_ch_o0 0 dc 0 ac 1
Vq_c_hi_cl_o0 vin_ac vin_c_hi_cl_o0 0
x_c_hi_cl_o0 vin_c_hi_cl_o0 0 en byp 0 nb vout_c_hi_cl_o0 fo_c_hi_cl_o0 fo_c_hi_cl_o0 ldo_x cmul=0.8 vos={vos}
Il_c_hi_cl_o0 vout_c_hi_cl_o0 0 {iload_hi}
Vq_b_hi_cl_o0 vin_dc vin_b_hi_cl_o0 0
x_b_hi_cl_o0 vin_b_hi_cl_o0 0 en byp 0 nb vout_b_hi_cl_o0 fo_b_hi_cl_o0 fi_b_hi_cl_o0 ldo_x cmul=0.8 vos={vos}
Il_b_hi_cl_o0 vout_b_hi_cl_o0 0 {iload_hi}
Lb_b_hi_cl_o0 fo_b_hi_cl_o0 fi_b_hi_cl_o0 1g
Cb_b_hi_cl_o0 fi_b_hi_cl_o0 inj_b_hi_cl_o0 1
Vinj_b_hi_cl_o0 inj_b_hi_cl_o0 0 dc 0 ac 1
Vq_c_hi_ch_o0 vin_ac vin_c_hi_ch_o0 0
x_c_hi_ch_o0 vin_c_hi_ch_o0 0 en byp 0 nb vout_c_hi_ch_o0 fo_c_hi_ch_o0 fo_c_hi_ch_o0 ldo_x cmul=1.2 vos={vos}
Il_c_hi_ch_o0 vout_c_hi_ch_o0 0 {iload_hi}
Vq_b_hi_ch_o0 vin_dc vin_b_hi_ch_o0 0
x_b_hi_ch_o0 vin_b_hi_ch_o0 0 en byp 0 nb vout_b_hi_ch_o0 fo_b_hi_ch_o0 fi_b_hi_ch_o0 ldo_x cmul=1.2 vos={vos}
Il_b_hi_ch_o0 vout_b_hi_ch_o0 0 {iload_hi}
Lb_b_hi_ch_o0 fo_b_hi_ch_o0 fi_b_hi_ch_o0 1g
Cb_b_hi_ch_o0 fi_b_hi_ch_o0 inj_b_hi_ch_o0 1
Vinj_b_hi_ch_o0 inj_b_hi_ch_o0 0 dc 0 ac 1
.control
set num_threads=1
op
let vout_c_lo_cl_o0 = v(vout_c_lo_cl_o0)
let vout_c_lo_ch_o0 = v(vout_c_lo_ch_o0)
let vout_c_hi_cl_o0 = v(vout_c_hi_cl_o0)
let vout_c_hi_ch_o0 = v(vout_c_hi_ch_o0)
let i_c_lo_cl_o0 = i(vq_c_lo_cl_o0)
let i_c_lo_ch_o0 = i(vq_c_lo_ch_o0)
let i_c_hi_cl_o0 = i(vq_c_hi_cl_o0)
let i_c_hi_ch_o0 = i(vq_c_hi_ch_o0)
let fb_c_lo_cl_o0 = v(fo_c_lo_cl_o0)
let fb_c_hi_cl_o0 = v(fo_c_hi_cl_o0)
set wr_vecnames
wrdata op.dat vout_c_lo_cl_o0 vout_c_lo_ch_o0 vout_c_hi_cl_o0 vout_c_hi_ch_o0 i_c_lo_cl_o0 i_c_lo_ch_o0 i_c_hi_cl_o0 i_c_hi_ch_o0 fb_c_lo_cl_o0 fb_c_hi_cl_o0
ac dec 20 1k 1g
set wr_singlescale
set wr_vecnames
option numdgt=12
let re_vout_c_lo_cl_o0 = real(v(vout_c_lo_cl_o0))
let im_vout_c_lo_cl_o0 = imag(v(vout_c_lo_cl_o0))
let re_fo_b_lo_cl_o0 = real(v(fo_b_lo_cl_o0))
let im_fo_b_lo_cl_o0 = imag(v(fo_b_lo_cl_o0))
let re_fi_b_lo_cl_o0 = real(v(fi_b_lo_cl_o0))
let im_fi_b_lo_cl_o0 = imag(v(fi_b_lo_cl_o0))
let re_vout_c_lo_ch_o0 = real(v(vout_c_lo_ch_o0))
let im_vout_c_lo_ch_o0 = imag(v(vout_c_lo_ch_o0))
let re_fo_b_lo_ch_o0 = real(v(fo_b_lo_ch_o0))
let im_fo_b_lo_ch_o0 = imag(v(fo_b_lo_ch_o0))
let re_fi_b_lo_ch_o0 = real(v(fi_b_lo_ch_o0))
let im_fi_b_lo_ch_o0 = imag(v(fi_b_lo_ch_o0))
let re_vout_c_hi_cl_o0 = real(v(vout_c_hi_cl_o0))
let im_vout_c_hi_cl_o0 = imag(v(vout_c_hi_cl_o0))
let re_fo_b_hi_cl_o0 = real(v(fo_b_hi_cl_o0))
let im_fo_b_hi_cl_o0 = imag(v(fo_b_hi_cl_o0))
let re_fi_b_hi_cl_o0 = real(v(fi_b_hi_cl_o0))
let im_fi_b_hi_cl_o0 = imag(v(fi_b_hi_cl_o0))
let re_vout_c_hi_ch_o0 = real(v(vout_c_hi_ch_o0))
let im_vout_c_hi_ch_o0 = imag(v(vout_c_hi_ch_o0))
let re_fo_b_hi_ch_o0 = real(v(fo_b_hi_ch_o0))
let im_fo_b_hi_ch_o0 = imag(v(fo_b_hi_ch_o0))
let re_fi_b_hi_ch_o0 = real(v(fi_b_hi_ch_o0))
let im_fi_b_hi_ch_o0 = imag(v(fi_b_hi_ch_o0))
wrdata ac.dat re_vout_c_lo_cl_o0 im_vout_c_lo_cl_o0 re_fo_b_lo_cl_o0 im_fo_b_lo_cl_o0 re_fi_b_lo_cl_o0 im_fi_b_lo_cl_o0 re_vout_c_lo_ch_o0 im_vout_c_lo_ch_o0 re_fo_b_lo_ch_o0 im_fo_b_lo_ch_o0 re_fi_b_lo_ch_o0 im_fi_b_lo_ch_o0 re_vout_c_hi_cl_o0 im_vout_c_hi_cl_o0 re_fo_b_hi_cl_o0 im_fo_b_hi_cl_o0 re_fi_b_hi_cl_o0 im_fi_b_hi_cl_o0 re_vout_c_hi_ch_o0 im_vout_c_hi_ch_o0 re_fo_b_hi_ch_o0 im_fo_b_hi_ch_o0 re_fi_b_hi_ch_o0 im_fi_b_hi_ch_o0
.endc
.end
