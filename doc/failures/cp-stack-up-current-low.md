# cp: up current 5% below down with one-fin pmos columns

## Seen

The first build of the stacked units used one-fin columns on both sides, each column at Iu/2. benches/cp_dc.sp at tt, wire 1 (schematic) read the up current 4.6% below the down current at mid window at code 3, 6.1% at code 7 and 8.0% at code 15, and 7.4 to 12.4% at vdd - 0.2 V.

## Cause

The pmos stack runs at a higher overdrive than the nmos stack at the same current, so at the 0.15 to 0.17 V that the cascode bias leaves across the sources it is further from saturation. A four-device pmos column at Iu/2 gave 80% of its diode current at 0.13 V of drain voltage, against 90% for the nmos column (tt).

## Fix

The pmos columns have two fins each, at half the current a fin, in the pb bank, the nb feed and the up sources alike. The same bench then read -0.6% at code 3 and +0.1% at code 7 at mid window, and at most 2.3% over 0.2 V to vdd - 0.2 V at codes 3 and 7 (tt).
