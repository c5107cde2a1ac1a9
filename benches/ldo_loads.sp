* ldo: the ring's supply current at band 0 (vctrl 0.20 V), band 15 (vdd - 0.20 V) and the search's
* largest step (bands 8 and 12 at vdd/2), from the vco's legs at DC with the ring's supply at the
* regulator's level and the foot held where the running ring holds it. The supply current is the
* foot's (every leg and the pair's first tail) and the pair's second tail, which the ring supply feeds.
.include $HEADER
.include $NETLIST
.include $VCOFOOT
.param mismatch=0
.param drop=0.09 ring=0.35
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbyp byp 0 {vdd}
xbias vdd 0 en byp nb pb nr vref bias
Vr vddr 0 {vdd-drop}
Vfoot foot 0 {vdd-drop-ring}
Vs_b0 vddr r_b0 0
Vf_b0 f_b0 foot 0
Vc_b0 c_b0 0 0.20
x_b0 r_b0 0 0 nr vref c_b0 0 0 0 0 tap_b0 f_b0 vco_foot
Vs_b15 vddr r_b15 0
Vf_b15 f_b15 foot 0
Vc_b15 c_b15 0 {vdd-0.20}
x_b15 r_b15 0 0 nr vref c_b15 vdd vdd vdd vdd tap_b15 f_b15 vco_foot
Vs_b8 vddr r_b8 0
Vf_b8 f_b8 foot 0
Vc_b8 c_b8 0 {vdd/2}
x_b8 r_b8 0 0 nr vref c_b8 0 0 0 vdd tap_b8 f_b8 vco_foot
Vs_b12 vddr r_b12 0
Vf_b12 f_b12 foot 0
Vc_b12 c_b12 0 {vdd/2}
x_b12 r_b12 0 0 nr vref c_b12 0 0 vdd vdd tap_b12 f_b12 vco_foot
.control
set num_threads=1
op
let load_b0 = i(vs_b0) - i(vf_b0)
let load_b15 = i(vs_b15) - i(vf_b15)
let load_b8 = i(vs_b8) - i(vf_b8)
let load_b12 = i(vs_b12) - i(vf_b12)
print load_b0 load_b15 load_b8 load_b12
.endc
.end
