# cp: up current too high at low codes at ss_hot

## Seen

In benches/cp_dc.sp at ss_hot, wire 1, the first netlist read up 34% above down at code 0 and 10% at code 3, across the whole window. At tt the two agreed within 2%.

## Cause

The up weights were deselected by parking their gates at vdd. At 125 C a parked lvt unit still leaks about 4.7 nA per fin, and the 240 fins of the four weights added 1.1 uA to a code 0 current of 2.8 uA.

## Fix

Each weight now has an rvt switch in its drain, on both sides, and the gates stay on pb and nb. A deselected weight is then an on unit in series with an off rvt switch. The mismatch at code 0, ss_hot, fell to 5.5% at mid window and 7.9% at 0.2 V, and to 3.2% and 4.7% at code 3.
