* ldo: start. The bias and the regulators start with their en rising together and byp high, as the
* logic does (both bypasses stay closed for 256 ns). en rises over 2 ns: a 0.5 ns edge stalled the
* time step at node en at tt. Each load is a sink that follows vout up to
* 0.5 V and holds its current above. Cases: load lo/hi x Cout 0.8/1.2, every amplifier at the offset vos.
* The bias's start needs a time step of at most 50 ps (at 200 ps it stalled at node en).
.include $HEADER
.include $NETLIST
.include $LDO
.param mismatch=0
.param iload_lo=1.6m iload_hi=5m vos=0
Vdd vdd 0 PWL(0 0 300p {vdd})
Vin vin 0 PWL(0 0 300p {vdd})
Ven en_src 0 PWL(0 0 1n 0 3n {vdd})
Ren en_src en 100
Cw_en en 0 {0.15f*wire}
Vbyp byp 0 PWL(0 0 300p {vdd})
xbias vdd 0 en byp nb pb nr vref bias
Cw_nb nb 0 {0.15f*wire}
Vq_lo_cl_o0 vin vin_lo_cl_o0 0
x_lo_cl_o0 vin_lo_cl_o0 0 en byp 0 nb vout_lo_cl_o0 fo_lo_cl_o0 fo_lo_cl_o0 ldo_x cmul=0.8 vos={vos}
Bl_lo_cl_o0 vout_lo_cl_o0 0 I={iload_lo}*min(1, max(v(vout_lo_cl_o0), 0)/0.5)
Vq_lo_ch_o0 vin vin_lo_ch_o0 0
x_lo_ch_o0 vin_lo_ch_o0 0 en byp 0 nb vout_lo_ch_o0 fo_lo_ch_o0 fo_lo_ch_o0 ldo_x cmul=1.2 vos={vos}
Bl_lo_ch_o0 vout_lo_ch_o0 0 I={iload_lo}*min(1, max(v(vout_lo_ch_o0), 0)/0.5)
Vq_hi_cl_o0 vin vin_hi_cl_o0 0
x_hi_cl_o0 vin_hi_cl_o0 0 en byp 0 nb vout_hi_cl_o0 fo_hi_cl_o0 fo_hi_cl_o0 ldo_x cmul=0.8 vos={vos}
Bl_hi_cl_o0 vout_hi_cl_o0 0 I={iload_hi}*min(1, max(v(vout_hi_cl_o0), 0)/0.5)
Vq_hi_ch_o0 vin vin_hi_ch_o0 0
x_hi_ch_o0 vin_hi_ch_o0 0 en byp 0 nb vout_hi_ch_o0 fo_hi_ch_o0 fo_hi_ch_o0 ldo_x cmul=1.2 vos={vos}
Bl_hi_ch_o0 vout_hi_ch_o0 0 I={iload_hi}*min(1, max(v(vout_hi_ch_o0), 0)/0.5)
.control
set num_threads=1
tran 50p 300n 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata start.dat v(vout_lo_cl_o0) v(vout_lo_ch_o0) v(vout_hi_cl_o0) v(vout_hi_ch_o0) i(vq_lo_cl_o0) i(vq_lo_ch_o0) i(vq_hi_cl_o0) i(vq_hi_ch_o0)
.endc
.end
