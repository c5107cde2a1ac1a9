vpreset released leakage into vctrl and vc1 at 0.20 V, mid and vdd - 0.20 V
.include $HEADER
.include $NETLIST
.param mismatch=0

* SUPPLY
Vdd vdd 0 {vdd}

* HOLDS RELEASED
Vrelease release 0 0
Rlo release hold_lo 1k
Rmid release hold_mid 1k
Rhi release hold_hi 1k

* FORCED CONTROL NODES
* One preset a level, with vctrl and vc1 forced together, so that each source reads exactly what
* the block pushes into its node.
Vforce_ctrl_low vctrl_low 0 0.2
Vforce_c1_low vc1_low 0 0.2
Xlow vdd 0 hold_lo hold_mid hold_hi vctrl_low vc1_low vpreset
Vforce_ctrl_mid vctrl_mid 0 {vdd/2}
Vforce_c1_mid vc1_mid 0 {vdd/2}
Xmid vdd 0 hold_lo hold_mid hold_hi vctrl_mid vc1_mid vpreset
Vforce_ctrl_high vctrl_high 0 {vdd-0.2}
Vforce_c1_high vc1_high 0 {vdd-0.2}
Xhigh vdd 0 hold_lo hold_mid hold_hi vctrl_high vc1_high vpreset

.control
set num_threads=1
op

* CURRENT INTO EACH NODE
let vctrl_low_na = i(vforce_ctrl_low) * 1e9
let vctrl_mid_na = i(vforce_ctrl_mid) * 1e9
let vctrl_high_na = i(vforce_ctrl_high) * 1e9
let vc1_low_na = i(vforce_c1_low) * 1e9
let vc1_mid_na = i(vforce_c1_mid) * 1e9
let vc1_high_na = i(vforce_c1_high) * 1e9

* WORST MAGNITUDE
let currents = 0 * vector(6)
let currents[0] = vctrl_low_na
let currents[1] = vctrl_mid_na
let currents[2] = vctrl_high_na
let currents[3] = vc1_low_na
let currents[4] = vc1_mid_na
let currents[5] = vc1_high_na
let worst_na = vecmax(abs(currents))
let supply_na = -i(vdd) * 1e9 / 3
print vctrl_low_na vctrl_mid_na vctrl_high_na vc1_low_na vc1_mid_na vc1_high_na worst_na supply_na
.endc
.end
