# cp: seed loop spread from the cascode bias replica

## Seen

benches/cp_mismatch.sp at tt, wire 1, read a mean up/down offset of +11% and a sigma of 34% at code 3, against about 20% expected from the weights and banks alone. The worst seed was 113% off.

## Cause

The drop across the weights was set by a replica current through a resistor, and that current came from single nmos and pmos devices on nb and pb. In weak inversion a 15 mV offset moves a single device's current by about 45%, so the drop moved by about 60 mV from seed to seed, and these short devices change their current by about 1% per 10 mV of drain voltage.

## Fix

Each drop is now set by a resistor divider from vdd, with a Thevenin resistance near 37 kOhm, and the replica runs at Iu/8, so a 45% error in its current moves the drop by about 8 mV. The same loop then read +4.3% and 23%. Drawing only the weights, the banks and the feeds gave 20.8%, so the rest of the pump adds little.

With the stacked units the replicas became one bank column each at Iu/2, and the dividers were scaled to a quarter (Thevenin resistance near 9 kOhm) so the replica current still drops about 16 mV across them. A column is about 11% off at one sigma (tt), which moves a drop by under 2 mV.
