# vco: time step collapsed on a band change

## Seen

The tuning testbench (benches/vco_tune.sp, tt, wire 1) stopped at 490 ns with "Timestep too small; timestep = 1.25e-24: trouble with node vb3#branch", on the change from band 13 to band 14.

## Cause

The band bits (pulse sources) and the repeating vctrl staircase (a PWL with r=0) had edges at the same nominal instant. Their breakpoints, computed separately, landed a few yoctoseconds apart.

## Fix

The band bits now switch 0.5 ns after vctrl returns to its first level. The measurement window of each level starts 2.5 ns after its step, so the results do not change.
