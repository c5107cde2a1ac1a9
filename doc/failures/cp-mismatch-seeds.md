# cp: seed loop drew the same offsets for every seed

## Seen

The first seed loop changed the seed with setseed and then ran reset, or mc_source, before each operating point. Every seed printed the same delvtrand values as seed 1, in a small test deck as well.

## Cause

agauss is drawn when the netlist is parsed. reset does not parse again, and mc_source parses again but re-applies the .option seed=1 that the corner header carries, so it draws the same sequence. The first .option seed in a deck wins, so the header's cannot be changed from the deck either.

## Fix

benches/cp_mismatch.sp sets the seed with setseed and applies 15 mV sigma offsets from sgauss to every transistor of bias and cp with alter, in a fixed order. Its name lists must follow the two netlists, and a name that does not resolve stops the run.
