# mismatch: pump run stalls on the first detector edge

## Seen

The first version of benches/mismatch_pump.sp (tt, wire 1, seed 3) ran its three detector cycles in 134 CPU-seconds with a 1 ps step, far too slow for 30 seeds. With the step allowed to grow to 10, 20 or 100 ps between edges, every run stopped about 30 ps after the first reference edge with "Timestep too small ... trouble with node xbias.enb". method=gear, rshunt=1e12, gmin=1e-15, abstol=1e-13, reltol=1e-4 and xmu=0.4 each stopped at the same time. A 5 ps maximum step ran, at 26 CPU-seconds.

## Cause

We take it that the default charge tolerance lets the truncation error check grow the step across the detector's reset, where several nodes swing by hundreds of mV within 10 ps, and that Newton then fails from a poor prediction. The node that ngspice names is not the one at fault, since enb stays within 0.1 mV of its operating point.

## Fix

The pump decks set chgtol=1e-16, which lets the step grow to 100 ps in the quiet parts and stay short on edges. trtol=3 then keeps the net charge and the pump currents within 0.05 ps and 0.3% of a run at a 0.5 ps step (seed 3, tt, wire 1: offset -17.68 ps against -17.64 ps), where the default trtol gave -17.32 ps.

The cycles were first run 1 ns apart with the inputs high for 400 ps, to save time. With the feedback shifted by 100 ps, that read a down current 4% above the same seed run with a reference period between cycles (16.8 against 16.1 uA, seed 3, tt), because the early cycle came 0.9 ns after the late one. The decks now run three whole reference periods with a 50 ps shift, which the 100 ps maximum step makes only about 1 CPU-second a seed dearer. With the operating point found by source stepping alone, the pump run of one seed took 11 CPU-seconds at tt with the bias and pump of the last run (782 transistors as written).
