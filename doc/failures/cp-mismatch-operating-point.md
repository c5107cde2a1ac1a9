# cp: mismatch seeds slow on their operating point

## Seen

With the stacked units, one seed of benches/cp_mismatch.sp took 18 to 56 CPU-seconds at tt, wire 1, most of it in the first operating point. The log showed dynamic and true gmin stepping failing before source stepping converged, and an operating point of the pump and bias alone took 2373 iterations. Sweeping the code with behavioural sources whose value steps with the code made the first point fail outright under source stepping ("Transient op failed").

## Cause

Every deselected weight leaves a stack of three internal nodes held only by off devices, and the drawn offsets move the diode stacks far from the zero start. Source stepping scales the code sources too, so a code decoded by a step function jumps during stepping.

## Fix

The deck uses KLU, which cut a seed to 5 to 10 CPU-seconds at tt. A single DC sweep holds dn and then up at each code, so only the first point starts from nothing, and the code bits are piecewise linear in the swept source rather than stepped. Thirty seeds took 4.7 to 8.0 CPU-minutes a corner (tt, ss_hot and ff_cold, wire 1).
