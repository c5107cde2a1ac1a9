komring vco band 7 to 8 step under mismatch, one seed of bias and legs
.include $HEADER
.include $NETLIST
.param mismatch=1
.param foot=0.42
.param source_stepping=1
.csparam source_stepping={source_stepping}

* SUPPLY AND CONTROLS
* The offsets are drawn when the netlist is parsed, from the header's seed, so each seed repeats from run
* to run, and with mismatch = 0 the same deck gives the nominal step. The foot is held at its running
* level (0.42 V, band 7 and 8 at mid window, tt). The ring supply is held there too, because the held ring
* at full supply has no operating point that Newton finds, and the ring then carries nothing. The tuning
* pair's reference side drains to the ring supply, outside the foot's source.
Vdd vdd 0 {vdd}
Vringfoot ringfoot 0 {foot}
Vctrl vctrl 0 {vdd/2}
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Xbias vdd 0 vdd 0 nb pb nr vref bias
Xvco ringfoot 0 0 nr vref vctrl b0 b1 b2 b3 tap vco
Vfoot xvco.foot 0 {foot}

.control
set num_threads=1

* BAND 7 AND BAND 8
* Source stepping alone finds this operating point several times faster than gmin stepping, but fails
* on a few seeds (seed 16 at ss_hot), which komring/leg_mismatch.py then runs again with source_stepping=0.
if source_stepping > 0
  option noopiter
  option gminsteps=0
end
op
let band7 = -vfoot#branch*1e6
set band7 = "$&band7"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $&v(vdd)
op
let band8 = -vfoot#branch*1e6
echo "band7_ua = $band7"
echo "band8_ua = $&band8"
.endc
.end
