foot noise: the ring's foot current from 1 to 10 MHz by source, bias as drawn and a vco's legs
.include $HEADER
.include $NETLIST
.param mismatch=0
.param foot=0.36
.options noopiter

* SUPPLIES AND CONTROLS
* The ring's supply sits at the foot level on a source of its own, so the inverters carry nothing
* and their noise stays inside the node. Vfoot holds the foot at its running level and carries the
* legs' current alone, because the tuning pair's reference side drains to the ring's supply. Band 8,
* vctrl at mid, nr filter bypass open.
Vdd vdd 0 dc {vdd} ac 1
Vbias_en bias_en 0 {vdd}
Vbyp byp 0 0
Vring_en ring_en 0 0
Vctl vctrl 0 {vdd/2}
Vringfoot ringfoot 0 {foot}

Xbias vdd 0 bias_en byp nb pb nr vref bias
Xvco ringfoot 0 ring_en nr vref vctrl 0 0 0 vdd tap vco
Vfoot xvco.foot 0 {foot}
Cw_nr nr 0 {0.15f*wire}
Cw_vref vref 0 {0.15f*wire}
Cw_tap tap 0 {0.15f*wire}

* SENSE
Hsense sense 0 Vfoot 1

.control
set num_threads=1
op
let foot_ua = -i(vfoot) * 1e6
let filter_drop_mv = (v(xbias.nrd) - v(nr)) * 1e3
print foot_ua filter_drop_mv
noise v(sense) vdd lin 10 1e6 10e6 1
setplot noise1
set filetype=ascii
write contributions.raw all
.endc
.end
