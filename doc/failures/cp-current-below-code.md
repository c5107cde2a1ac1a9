# cp: pump current below (code + 1) Iu

## Seen

benches/cp_dc.sp at tt, wire 1, reads a mean of up and down current at mid window of 0.98 Iu at code 0, 0.93 (code + 1) Iu at code 3, 0.91 at code 7 and 0.87 at code 15. At ff_cold the ratios are 0.84 to 0.93, and at ss_hot 0.88 to 1.04.

## Cause

The bank units are diode connected, so they sit at 0.15 to 0.26 V of drain voltage, while the weights get about 0.13 V so that the cascode and the switch still fit in the 0.2 V left at the window edges. These short units change their current by about 1% per 10 mV of drain voltage. The single cascode also runs at a fin current that grows 16 times from code 0 to code 15, so its gate-source voltage rises and takes drain voltage from the weights at high codes.

## Fix

None that keeps matching at the window edges. The trim measures the loop gain, so a fixed ratio is absorbed; the change with code (about 7% from code 3 to code 15 at tt) is left as part of the trim's error.

The stacked units sit closer to the edge of saturation, at 0.15 to 0.17 V, and gain about 2% per 10 mV of drain voltage, so the cascode's shift with code now matters more. The same bench reads 0.99, 0.96, 0.92 and 0.87 at codes 0, 3, 7 and 15 at tt, and 0.99, 0.93, 0.87 and 0.77 at ss_hot (wire 1, schematic). Interpolated over codes 6 to 10, where the trim lands at 4 GHz, that is about 3% at tt and 6% at ss_hot. A cascode for each weight would hold its fin current fixed, but it needs a clamp on each source node to keep the off-state leakage down, and it is not done.
