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

## Third attempt

Each drawn seed first solved at 27 C with the ff models and supply (source stepping, 4.5 to 5.5
CPU-seconds), and that operating point, stack middles included, became the .nodeset of the run at
-40 C. ngspice did not accept the device-internal nodes of that file, Newton from the rest failed,
and each seed went on through dynamic gmin stepping in 25 to 33 CPU-seconds (seeds 1 to 3, code 6,
vctrl 0.3667 V, foot held at 0.40 V). Plain gmin stepping on seed 1 in the same deck was stopped
unsolved after 413 CPU-seconds.

A dc sweep of the temperature does the same continuation inside one run, and Newton carries each
point to the next. Seed 1 solved in 19.9 CPU-seconds with 1 C steps and in 11.2 with one step
from 27 C to -40 C, and seed 2 in 19.3 and 14.0. Both gave the foot currents of the nodeset route
within 0.01% (seed 1: band 7 2.57174 against 2.57183 mA, band 8 2.69347 against 2.69336 mA).

benches/mismatch_legs.sp now takes warm_start, temp_stop and temp_step, and komring/mismatch.py
sets them for every drawn legs run below 0 C, so the sweep is one step from 27 C to the corner.
The nominal (merged) legs runs keep their plain operating point. `python3 -m komring.mismatch
--only legs --corner ff_cold --code 6 --vctrl 0.36672 --seeds 5` ran the nominal legs, the running
foot levels and 5 drawn seeds in 1.19 CPU-minutes (wire 1, schematic), every seed solved by the
first attempt:

| figure | ff_cold, 5 seeds |
|---|---|
| nominal band 7 to 8 step | 183.3 uA |
| step over the nominal, mean and sigma | 0.847, 0.112 |
| step at +3 sigma | 1.18 |
| step over band 7's own current, +3 sigma | 1.09 |
| band 7 current, sigma | 10.2% |
| running foot levels, bands 7 and 8 | 0.4356 V, 0.4334 V |

At about 11 CPU-seconds a seed, 30 seeds would add about 6 CPU-minutes to the loop bench at
ff_cold, which is already over its budget (see the note on the loop bench's CPU time), so
komring/loop.py still leaves the legs out at that corner. Five seeds are too few for the row. Their mean step of 0.85 nominal
steps belongs to the draws, because the same seeds read 0.68, 0.90, 0.96, 0.86 and 0.89 (mean
0.86) at tt. The drawn netlist with mismatch 0 through the same sweep gives a step of 183.4 uA
against the merged nominal's 183.3 uA, so the sweep lands on the nominal operating point.

The cause stands as found before: source stepping from zero does not reach the drawn legs'
operating point at -40 C. Reaching -40 C from a warm solution does, at about twice the CPU time of
a tt seed.
