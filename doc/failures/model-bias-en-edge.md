# model: the bias start stalled on the en edge

## Seen

The model bench's bias start run (tt, wire 1) stopped at 20 ns with "Timestep too small ... trouble with node xbias.enb" on a 50 ps en edge with a 50 ps maximum step.

## Cause

This is the same stall as the bias bench met on its en edge. The en edge couples nodes that are held only by off devices, and the kit models lose the step there.

## Fix

The run starts with en high, where the operating point solves, and takes en low and back with 1 ns edges and a 25 ps maximum step. On the bias as it stood before its nr branch was reworked, this read the same settling time as a 100 ps edge with a 5 ps step (184 ns against 185 ns, tt, wire 1) at a fifth of the CPU time.
