# cp: pulse testbench ran for more than 8 CPU-minutes

## Seen

benches/cp_pulse.sp did not finish within 8.6 CPU-minutes at tt, wire 1, once the pump and the bias had been reworked into columns of repeated units. It runs five transients of 13 ns (codes 3, 7 and 15 at mid window, code 7 at both ends of the window).

## Cause

Each transient ran with a fixed maximum step of 1 ps, so the five runs took at least 65,000 steps, and the netlist as written holds the bias and pump as 738 transistors. Nothing stalled and no breakpoint was at fault. The same 1 ps deck with repeated transistors merged (116 in bias and pump) took 2.9 CPU-minutes.

## Fix

The deck now lets the step grow to 100 ps between pulses, with the charge tolerance of the pump mismatch decks (chgtol=1e-16, trtol=3), which keeps the step short on the edges. It takes 1.1 CPU-minutes at tt on the netlist as written. The held offsets move by at most 0.16 ps against the 1 ps run (tt, wire 1, merged netlist):

| case | 1 ps step | 100 ps step, as written | 100 ps step, merged |
|---|---|---|---|
| code 3, mid | 0.47 ps | 0.32 ps | 0.32 ps |
| code 7, mid | 0.73 ps | 0.65 ps | 0.63 ps |
| code 15, mid | 1.09 ps | 1.07 ps | 1.13 ps |
| code 7, 0.20 V | 2.91 ps | 3.01 ps | 3.01 ps |
| code 7, 0.50 V | -2.64 ps | -2.81 ps | -2.80 ps |
