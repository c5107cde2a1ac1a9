komring mismatch: band 7 and band 8 foot current with the foot held at its running level, one seed
.option seed=1
.include $HEADER
.include $NETLIST
.param mismatch=1

* RUN
* The mismatch script rewrites these values for each run.
.param vctrl_level=0.35 foot7=0.4 foot8=0.4
.csparam foot8={foot8}
.csparam supply={vdd}
.param source_stepping=1
.csparam source_stepping={source_stepping}
* warm_start > 0 reaches the corner's temperature by a dc sweep from warm_start in temp_step
* steps and reads its last point.
.param warm_start=0 temp_stop=-40 temp_step=-1
.csparam warm_start={warm_start}
.csparam temp_stop={temp_stop}
.csparam temp_step={temp_step}

* SUPPLY AND BIAS
* byp is low, as once the bias has settled.
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nb pb nr vref bias
Cw_nb nb 0 {0.15f*wire}
Cw_pb pb 0 {0.15f*wire}
Cw_nr nr 0 {0.15f*wire}
Cw_vref vref 0 {0.15f*wire}

* OSCILLATOR
* en is low, so the ring stands still and the source on the foot takes the legs' current. The source
* reaches the vco's own foot net by its hierarchical name.
Vddr vddr 0 {vdd}
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Vctrl vctrl 0 {vctrl_level}
Xvco vddr 0 0 nr vref vctrl b0 b1 b2 b3 tap vco
Cw_tap tap 0 {0.15f*wire}
Cw_vctrl vctrl 0 {0.15f*wire}
Vfoot xvco.foot 0 {foot7}

.control
set num_threads=1

* Source stepping alone solves this circuit in a fifth of the time that gmin stepping takes. Where it
* fails, the mismatch script reruns the seed with source_stepping=0.
if source_stepping > 0
  option noopiter
  option gminsteps=0
end

* BAND 7
if warm_start > 0
  dc temp $&warm_start $&temp_stop $&temp_step
  let last = length(i(vfoot)) - 1
  let foot_band7 = -i(vfoot)[last]
  let nr_level = v(nr)[last]
  let vref_level = v(vref)[last]
  let vctrl_leakage = i(vctrl)[last]
else
  op
  let foot_band7 = -i(vfoot)
  let nr_level = v(nr)
  let vref_level = v(vref)
  let vctrl_leakage = i(vctrl)
end
print foot_band7 nr_level vref_level vctrl_leakage

* BAND 8
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = supply
alter vfoot dc = foot8
if warm_start > 0
  dc temp $&warm_start $&temp_stop $&temp_step
  let last = length(i(vfoot)) - 1
  let foot_band8 = -i(vfoot)[last]
else
  op
  let foot_band8 = -i(vfoot)
end
print foot_band8
.endc
.end
