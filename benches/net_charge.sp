komring net charge: detector and pump with coincident edges, bias as drawn, preset released
.include $HEADER
.include $NETLIST
.param mismatch=0

* RUN
* The mismatch script rewrites these values for each run.
.param code=7 vctrl_level=0.35 late=50p
.param d0={code-2*floor(code/2)} d1={floor(code/2)-2*floor(code/4)} d2={floor(code/4)-2*floor(code/8)} d3={floor(code/8)}

* With the default charge tolerance the step grows past 10 ps between edges and Newton then fails
* on the first detector edge (timestep too small at xbias.enb), so the tolerance is set 100 times
* lower. trtol=3 keeps the held offset within 0.05 ps of a run at a 0.5 ps step.
.options chgtol=1e-16 trtol=3
.param source_stepping=1
.csparam source_stepping={source_stepping}

* SUPPLY AND BIAS
* byp is low, as once the bias has settled.
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nb pb nr vref bias
Cw_nb nb 0 {0.15f*wire}
Cw_pb pb 0 {0.15f*wire}
Cw_nr nr 0 {0.15f*wire}
Cw_vref vref 0 {0.15f*wire}

* REFERENCE AND FEEDBACK
* Three reference periods from the operating point: edges together, feedback late by {late}, then
* feedback early by {late}.
Vref refsrc 0 PWL(0 0 200p 0 220p {vdd} 2.2n {vdd} 2.22n 0 4.2n 0 4.22n {vdd} 6.2n {vdd} 6.22n 0
+ 8.2n 0 8.22n {vdd} 10.2n {vdd} 10.22n 0)
Rref refsrc ref 100
Vfb fbsrc 0 PWL(0 0 200p 0 220p {vdd} 2.2n {vdd} 2.22n 0 {4.2n+late} 0 {4.22n+late} {vdd} {6.2n+late} {vdd}
+ {6.22n+late} 0 {8.2n-late} 0 {8.22n-late} {vdd} {10.2n-late} {vdd} {10.22n-late} 0)
Rfb fbsrc fb 100
Cw_ref ref 0 {0.15f*wire}
Cw_fb fb 0 {0.15f*wire}

* DETECTOR AND PUMP
Xpfd vdd 0 ref fb up upb dn dnb pfd
Cw_up up 0 {0.15f*wire}
Cw_upb upb 0 {0.15f*wire}
Cw_dn dn 0 {0.15f*wire}
Cw_dnb dnb 0 {0.15f*wire}
Vd0 d0 0 {vdd*d0}
Vd1 d1 0 {vdd*d1}
Vd2 d2 0 {vdd*d2}
Vd3 d3 0 {vdd*d3}
Xcp vdd 0 vdd up upb dn dnb d0 d1 d2 d3 nb pb vctrl cp

* FILTER AND PRESET
* vctrl is held by a source, so the source reads every charge the pump and the preset put on it.
* The preset reaches vctrl and vc1 through zero-volt sources, which read its own share.
Vctrl vctrl 0 {vctrl_level}
Cw_vctrl vctrl 0 {0.15f*wire}
Xlpf vctrl vc1 0 lpf
Cw_vc1 vc1 0 {0.15f*wire}
Vhold hold 0 0
Xpreset vdd 0 hold hold hold preset_ctrl preset_c1 vpreset
Vpreset_ctrl preset_ctrl vctrl 0
Vpreset_c1 preset_c1 vc1 0

* START
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0

.control
set num_threads=1

* Source stepping alone finds the operating point in two thirds of the time that gmin stepping takes,
* but fails for a few seeds, which the mismatch script then reruns with source_stepping=0.
if source_stepping > 0
  option noopiter
  option gminsteps=0
end
tran 10p 12.2n 0 400p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata net_charge.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vctrl) i(vpreset_ctrl) i(vpreset_c1)

* FILTER VALUES
let lpf_r_kohm = @r.xlpf.r1[resistance] * 1e-3
let lpf_c1_pf = @c.xlpf.c1[capacitance] * 1e12
let lpf_c2_pf = @c.xlpf.c2[capacitance] * 1e12
print lpf_r_kohm lpf_c1_pf lpf_c2_pf
.endc
.end
