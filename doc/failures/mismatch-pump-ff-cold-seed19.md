# mismatch: pump seed 19 finds no operating point at ff_cold

## Seen

In the loop bench at ff_cold, wire 1 (commit 75cac76), the drawn pump deck of seed 19
(benches/mismatch_pump.sp, bias, detector and pump as written, 15 mV sigma) found no operating
point: source stepping, then gmin stepping, then ngspice's transient operating point all failed,
with NaN on the pump's bias nodes and "trouble with node xbias.enb". The bench stopped there, so
it printed no loop figure at that setting.

## Cause

Newton from ngspice's own start (every node at zero, then stepped) does not reach this seed's
operating point at -40 C; the nominal circuit's operating point lies close to it.

## Fix

The nominal pump run writes its operating point, and every seed starts Newton from it as a
.nodeset, with source and gmin stepping kept as the fallbacks. Seed 19 then solved directly in
1.9 CPU-seconds for the operating point, and the 30 seeds at ff_cold, wire 1 took about 17
CPU-seconds each.
