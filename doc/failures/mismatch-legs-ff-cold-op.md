# mismatch: legs operating point at ff_cold

## Seen

At ff_cold, wire 1, the first drawn legs run (benches/mismatch_legs.sp, seed 1, 2250 transistors as written) found no operating point by source stepping, and ngspice then fell back to its transient operating point, which had run for 3.5 minutes when it was stopped. The nominal, merged runs and the drawn pump run of the same seed solved. With gmin stepping the seed solved in 50 CPU-seconds, against 5 at tt. With rshunt=1e9 source stepping solved in 6 CPU-seconds, but band 7 read 2.507 mA against 2.592 mA, because the shunts load the bias's high-resistance nodes. rshunt of 1e11 and 1e12, and vddr held at the foot level so that the ring carries nothing, did not help.

## Cause

Not found. The run that fails holds the drawn bias and the drawn vco, and the legs that are switched off leave 200 to 320 stack middles held only by leakage, which is smallest at -40 C.

## Fix

Open. With gmin stepping, 30 seeds would take about 25 CPU-minutes at ff_cold, so the mismatch measurement was run at tt and ss_hot only.

## Second attempt

Each seed started Newton from the nominal (merged) circuit's operating point as a .nodeset,
device-internal nodes included. That solves the drawn pump decks at once, seed 19 of ff_cold
wire 1 among them (failure note on that seed), but not the drawn legs: their 200 to 320 stack
middles are merged away in the nominal netlist, so they start at zero, and each seed still fell
back to gmin stepping at about 60 CPU-seconds (3 seeds at ff_cold, wire 1, code 6, 0.367 V). At
tt the same start made each legs seed take about 40 seconds against about 6 by source stepping,
so the legs' seeds keep source stepping first, and the legs stay out at ff_cold.
