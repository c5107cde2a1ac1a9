# net charge: no operating point by source stepping at the cold crossings

## Seen

benches/net_charge.sp (detector, pump, bias, filter and preset, merged repeats, wire 1) stopped at ss_cold and ff_passive_high with "Transient op failed, timestep too small" at the initial time point, naming node xbias.enb. It ran at tt, ff_hot_low and ss_passive_low. Both failing corners are at -40 C.

## Cause

The deck finds its operating point by source stepping alone, with gmin stepping turned off, because that is faster where it works. Below 0 C it fails on the nominal pump, as it already did at ff_cold, where the loop bench's pump runs try gmin stepping before source stepping for that reason. The cause inside the solver was not looked into further.

## Fix

The crossing runs take the same fallback: when a run fails, the deck runs again with source_stepping=0, so that gmin stepping runs as well. Both corners then solved, in 0.19 and 0.15 CPU-minutes for the two attempts together.
