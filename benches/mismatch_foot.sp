komring mismatch: running foot level of band 7 and band 8 at the lock voltage
.include $HEADER
.include $NETLIST
.param mismatch=0

* RUN
* The mismatch script rewrites these values. nr_level and vref_level are the bias's own levels at
* the corner, read from the legs deck, so that no bias start is needed here. vring_level is the
* regulator's output level, on which the ring runs.
.param vctrl_level=0.35 nr_level=0.3 vref_level=0.35 vring_level=0.6

* SUPPLIES AND CONTROLS
* Supplies ramp from zero, because the held ring has no operating point at full supply. en rises
* once the foot has pulled the rail capacitor down.
Vdd vdd 0 PWL(0 0 300p {vdd})
Vddr vddr 0 PWL(0 0 300p {vring_level})
Vnr nr 0 PWL(0 0 300p {nr_level})
Vvref vref 0 PWL(0 0 300p {vref_level})
Ven en 0 PWL(0 0 1.5n 0 1.52n {vdd})
Vctrl vctrl 0 {vctrl_level}
Cw_nr nr 0 {0.15f*wire}
Cw_vref vref 0 {0.15f*wire}
Cw_en en 0 {0.15f*wire}

* BAND 7
* clk_en is tied to vdd. The buffers' flops and latch take it in within three ring cycles of en,
* before the read window at 4 ns.
Xvco7 vddr 0 en nr vref vctrl vdd vdd vdd 0 tap7 vco
Xbuf7 vdd 0 tap7 vdd clk7 div7 vcobuf
Cspine7 clk7 0 50f
Cw_tap7 tap7 0 {0.15f*wire}
Cw_div7 div7 0 {0.15f*wire}

* BAND 8
Xvco8 vddr 0 en nr vref vctrl 0 0 0 vdd tap8 vco
Xbuf8 vdd 0 tap8 vdd clk8 div8 vcobuf
Cspine8 clk8 0 50f
Cw_tap8 tap8 0 {0.15f*wire}
Cw_div8 div8 0 {0.15f*wire}

.control
set num_threads=1

* At ff_cold, wire 1, Newton lost the ring's start with a 2.9 ps step (timestep too small at ring1).
tran 1.9p 8n 0 1.9p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mismatch_foot.dat v(clk7) v(clk8) v(xvco7.foot) v(xvco8.foot)
.endc
.end
