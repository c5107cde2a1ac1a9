# vco: first charge kick lasted 5 ns

## Seen

The first kick run (benches/ring_kick.sp, ss_hot, wire 1) showed the kicked ring 26 ps behind its twin right after the first kick and 183 ps behind by 16 ns, and its period rose from 250 ps to 274 ps between 10 and 15 ns. The kick monitor read 0.5 pC for the first kick instead of 0.5 fC, and 0.25 fC for the later ones.

## Cause

The kicks were PULSE sources with zero width at the top. ngspice held the first pulse at its top until the next source edge at 15 ns, and the later triangles lost their apex to the time step.

## Fix

The pulses now have a 1 ps top between 4 ps edges (0.5 fC), so every corner of the pulse is a breakpoint. The ISF code reads each kick's charge back from the monitor instead of assuming it, and a run whose twin rings drift apart by more than a quarter cycle is rejected.
