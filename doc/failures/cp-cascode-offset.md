# cp: single cascode devices add to the up/down spread

## Seen

With the stacked units in place but one 64-fin cascode on each side and single replica diodes in the cascode bias, benches/cp_mismatch.sp at tt, wire 1, 30 seeds (schematic) read 3 sigma of 18.5%, 17.5% and 19.8% at codes 3, 5 and 7. Code 7 was worse than code 5, although its sources average more columns.

## Cause

The stacks run at 0.15 to 0.17 V of drain voltage, short of saturation, where a pmos column gains about 2% per 10 mV of drain voltage and an nmos column about 1.5%. A cascode's 15 mV offset moves the source node by 15 mV, and so does the offset of the replica diode that sets its gate. That is about 5% on the up side and 3% on the down side, the same at every code.

## Fix

Each cascode is 16 repeated devices of 4 fins, and the replica diodes and the replica cascode are 4 repeated one-fin devices. The same run then read 19.0%, 15.8% and 15.8%. The devices merge back into one in nominal runs.
