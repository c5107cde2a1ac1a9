# cp: seed loop drew the same offsets for every seed

## Seen

The first seed loop changed the seed with setseed and then ran reset, or mc_source, before each operating point. Every seed printed the same delvtrand values as seed 1, in a small test deck as well.

## Cause

agauss is drawn when the netlist is parsed. reset does not parse again, and mc_source parses again but re-applies the .option seed=1 that the corner header carries, so it draws the same sequence. The first .option seed in a deck wins, so the header's cannot be changed from the deck either.

## Fix

The first fix applied 15 mV sigma offsets from sgauss with alter after setseed, to every transistor of bias and cp in a fixed order. Its name lists had to follow the two netlists, and a name that did not resolve stopped the run.

Once the units became hundreds of stacked devices, the lists were dropped. benches/cp_mismatch.sp now runs the netlist as written, with mismatch = 1, and draws one seed a run. komring/seeds.py runs it once for each of seeds 1 to 30, writing each seed into the corner header's .option seed, and prints the mean, sigma, 3 sigma and worst draw of every figure.
