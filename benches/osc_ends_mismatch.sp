komring osc: band 0 at the window's bottom and band 15 at its top with the foot held, one seed of bias and legs
.option seed=1
.include $HEADER
.include $NETLIST
.param mismatch=1

* RUN
* The osc bench rewrites these values for each run: the window's ends and the foot levels of the
* nominal band table there.
.param vctrl_low=0.2 vctrl_high=0.5 foot_low=0.4 foot_high=0.4
.csparam vctrl_high={vctrl_high}
.csparam foot_high={foot_high}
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
* en is low and the ring's supply sits at the foot level, so the ring carries nothing and the source
* on the foot takes the legs' current alone, as in the band table's leg sweep. The tuning pair's
* reference side drains to the ring's supply, outside the source. The source reaches the
* vco's own foot net by its hierarchical name.
Vringfoot ringfoot 0 {foot_low}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vctrl vctrl 0 {vctrl_low}
Xvco ringfoot 0 0 nr vref vctrl b0 b1 b2 b3 tap vco
Cw_tap tap 0 {0.15f*wire}
Cw_vctrl vctrl 0 {0.15f*wire}
Vfoot xvco.foot 0 {foot_low}

.control
set num_threads=1

* Source stepping alone solves this circuit several times faster than gmin stepping. Where it
* fails, the osc bench reruns the seed with source_stepping=0.
if source_stepping > 0
  option noopiter
  option gminsteps=0
end

* BAND 0 AT THE BOTTOM
if warm_start > 0
  dc temp $&warm_start $&temp_stop $&temp_step
  let last = length(i(vfoot)) - 1
  let band0_bottom = -i(vfoot)[last]
else
  op
  let band0_bottom = -i(vfoot)
end
print band0_bottom

* BAND 15 AT THE TOP
alter vb0 dc = supply
alter vb1 dc = supply
alter vb2 dc = supply
alter vb3 dc = supply
alter vctrl dc = vctrl_high
alter vfoot dc = foot_high
alter vringfoot dc = foot_high
if warm_start > 0
  dc temp $&warm_start $&temp_stop $&temp_step
  let last = length(i(vfoot)) - 1
  let band15_top = -i(vfoot)[last]
else
  op
  let band15_top = -i(vfoot)
end
print band15_top
.endc
.end
