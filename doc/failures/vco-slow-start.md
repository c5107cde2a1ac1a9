# vco: ring started 2 ns late in the tuning testbench

## Seen

The first full tuning run (benches/vco_tune.sp, tt, wire 1) read 2.27 GHz for band 0 at vctrl = 0.20 V, against 3.01 GHz one level up and a smooth trend in every other band. A waveform of the first 16 ns showed the first tap edge 2.2 ns after en and the frequency still rising at 5 ns.

## Cause

The supply ramp at the start of the testbench carried the virtual ground up with vddr through the 2 pF rail capacitor. en rose only 100 ps after the ramp, so the ring had almost no voltage across it until the foot had discharged the rail capacitor at 0.16 mA, which took several nanoseconds.

## Fix

The rail capacitor is now 1 pF, which still keeps the per-edge dip near 15 mV, and the testbenches hold en low for 8 to 10 ns after the ramp, as the loop does once the bias is up. From that held state the ring starts within 20 ps of en and settles within 5% in 1.3 ns at every band and control voltage (benches/vco_start.sp, tt, wire 1).
