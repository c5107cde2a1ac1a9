# loop: hand-over between step sizes lost divided edges

## Seen

The loop bench at tt, wire 1, ran the first 16 reference cycles at a 2.9 ps maximum step and
wrote every node voltage at their end; a second run started from those voltages with `uic` at
1.23 ps for the last 32 cycles. The first run pulled the edge error from -50 ps to +28 ps. In the
second, the first edge error read +198 ps, fb gave 25 edges against 33 reference edges, and the
bench stopped with "only 25 paired edges in the read window".

## Cause

Not found. The hand-over set every circuit node that has a name, and left out the devices'
internal nodes and the bench's sources. The ring and the dividers did not carry on from that
state as they had in the first run.

## Fix

The closed loop is one transient at 1.23 ps. That costs the CPU time that the coarser settling
step was meant to save.
