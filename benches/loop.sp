komring closed loop at N = 16 with 10 mV of 50 MHz ripple on the ring supply
.include $HEADER
.include $NETLIST
.include $TOP
.param mismatch=0

* RUN
* The bench script rewrites these lines for each run. The defaults are the tt, wire 1 lock run of
* the CI run of commit 9b3f0ed. That run had no vref, so vref_start is the tt level of the bias of
* commit 088d9d6.
.param band=6 code=7 m=8
.param vstart=0.34929951
.param ref_delay=8.6156n
.param tstep=1.23p tstop=200.82n
.param reset_release=8n hold_release=8.5156n
.param ripple=10m
.param nr_start=0.3158 vref_start=0.351
.param vring_start=0.6087 ldo_ref_start=0.434 ldo_bypass=0
.param free_hold=0 pump_off=1
.param vc1_offset=0
.csparam tstep={tstep}
.csparam tstop={tstop}

* BITS
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param d0={code-2*floor(code/2)} d1={floor(code/2)-2*floor(code/4)} d2={floor(code/4)-2*floor(code/8)} d3={floor(code/8)}
.param m0={m-2*floor(m/2)} m1={floor(m/2)-2*floor(m/4)} m2={floor(m/4)-2*floor(m/8)} m3={floor(m/8)}

* SUPPLIES
* Both supplies ramp from zero, because Newton does not find the held ring's operating point at
* full supply.
Vdd vdd 0 PWL(0 0 300p {vdd})
Vddr_dc vddr_dc 0 PWL(0 0 300p {vdd})
Vddr vddr vddr_dc SIN(0 {ripple} 50meg)

* CONTROLS
* Every control comes from a 1 kOhm source with 20 ps edges, as a logic gate drives it. Static
* lines ramp with the supply.
Vbias_en bias_en_s 0 PWL(0 0 400p 0 900p {vdd})
Rbias_en bias_en_s bias_en 1k
Vbyp byp_s 0 0
Rbyp byp_s byp 1k
* The regulator starts with the bias, as the logic's ldo_en does.
Vldo_en ldo_en_s 0 PWL(0 0 400p 0 900p {vdd})
Rldo_en ldo_en_s ldo_en 1k
Vldo_bypass ldo_bypass_s 0 PWL(0 0 300p {vdd*ldo_bypass})
Rldo_bypass ldo_bypass_s ldo_bypass 1k
Vpump_en pump_en_s 0 PWL(0 0 300p {vdd} {pump_off} {vdd} {pump_off+20p} 0)
Rpump_en pump_en_s pump_en 1k
Vvco_en vco_en_s 0 PWL(0 0 1.5n 0 1.52n {vdd})
Rvco_en vco_en_s vco_en 1k
Vrstb rstb_s 0 PWL(0 0 {reset_release} 0 {reset_release+20p} {vdd})
Rrstb rstb_s rstb 1k
Vhold_lo hold_lo_s 0 0
Rhold_lo hold_lo_s hold_lo 1k
Vhold_mid hold_mid_s 0 0
Rhold_mid hold_mid_s hold_mid 1k
Vhold_hi hold_hi_s 0 0
Rhold_hi hold_hi_s hold_hi 1k
Vb0 b0_s 0 PWL(0 0 300p {vdd*b0})
Rb0 b0_s b0 1k
Vb1 b1_s 0 PWL(0 0 300p {vdd*b1})
Rb1 b1_s b1 1k
Vb2 b2_s 0 PWL(0 0 300p {vdd*b2})
Rb2 b2_s b2 1k
Vb3 b3_s 0 PWL(0 0 300p {vdd*b3})
Rb3 b3_s b3 1k
Vd0 d0_s 0 PWL(0 0 300p {vdd*d0})
Rd0 d0_s d0 1k
Vd1 d1_s 0 PWL(0 0 300p {vdd*d1})
Rd1 d1_s d1 1k
Vd2 d2_s 0 PWL(0 0 300p {vdd*d2})
Rd2 d2_s d2 1k
Vd3 d3_s 0 PWL(0 0 300p {vdd*d3})
Rd3 d3_s d3 1k
Vm0 m0_s 0 PWL(0 0 300p {vdd*m0})
Rm0 m0_s m0 1k
Vm1 m1_s 0 PWL(0 0 300p {vdd*m1})
Rm1 m1_s m1 1k
Vm2 m2_s 0 PWL(0 0 300p {vdd*m2})
Rm2 m2_s m2 1k
Vm3 m3_s 0 PWL(0 0 300p {vdd*m3})
Rm3 m3_s m3 1k
* clk_en rises 1 ns after vco_en, once the ring clocks the buffer's flops and latch. Tied high from
* the start, it leaves them undefined while the ring is held, and clkout gave a pulse of 0.21 of a
* period just after vco_en (tt, free run). Raised at 2.5 ns, its first pulse is whole.
Vclk_en clk_en_s 0 PWL(0 0 2.5n 0 2.52n {vdd})
Rclk_en clk_en_s clk_en 1k

* REFERENCE
Vref refsrc 0 PULSE(0 {vdd} {ref_delay} 20p 20p 1.98n 4n)
Rref refsrc ref 100

* LOOP
xdut vdd vddr 0 bias_en byp ldo_en ldo_bypass vco_en pump_en rstb ref hold_lo hold_mid hold_hi
+ b0 b1 b2 b3 d0 d1 d2 d3 m0 m1 m2 m3 clk_en clkout fb vctrl komring
Cspine clkout 0 50f

* START
* Both loop filter capacitors start at vstart and the detector's flip-flops start cleared. Ideal
* switches hold vctrl and vc1 at vstart, nr at nr_start and vref at vref_start until the dividers
* have left reset, so the supply ramp can't pull charge off the filters through the gates and
* switches on them, nor the dividers' release kick them. All four open together at hold_release.
* The nr and vref filters settle over hundreds of microseconds, so their levels are the ones the
* bias settles to with the bypass open, and the bypass stays open.
Vstart start_level 0 {vstart}
Vstart_c1 start_c1_level 0 {vstart+vc1_offset}
Vnr_start nr_level 0 {nr_start}
Vvref_start vref_level 0 {vref_start}
Vstart_hold start_hold 0 PWL(0 1 {hold_release} 1 {hold_release+1p} 0)
Sstart vctrl start_level start_hold 0 bench_switch
Sstart_c1 xdut.vc1 start_c1_level start_hold 0 bench_switch
Sstart_nr xdut.nr nr_level start_hold 0 bench_switch
Sstart_vref xdut.vref vref_level start_hold 0 bench_switch
Vldo_ref_start ldo_ref_level 0 {ldo_ref_start}
Sstart_ldo_ref xdut.xldo.vref ldo_ref_level start_hold 0 bench_switch

* FREE RUN
* With free_hold at 1, vctrl and vc1 stay at vstart for the whole run, so the ring runs at the start
* voltage with the loop open. pump_off turns the pump off as well.
Vfree_hold free_hold_s 0 {free_hold}
Sfree vctrl start_level free_hold_s 0 bench_switch
Sfree_c1 xdut.vc1 start_c1_level free_hold_s 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e16
.ic v(vctrl)={vstart} v(xdut.vc1)={vstart+vc1_offset} v(xdut.xpfd.qup)=0 v(xdut.xpfd.qdn)=0 v(xdut.nr)={nr_start}
+ v(xdut.vref)={vref_start} v(xdut.vring)={vring_start} v(xdut.xldo.vref)={ldo_ref_start}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat v(ref) v(fb) v(clkout) v(vctrl) v(xdut.nr) v(vddr) v(xdut.vring) i(vdd) i(vddr)
.endc
.end
