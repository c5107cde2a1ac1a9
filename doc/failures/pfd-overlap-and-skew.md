# pfd: overlap too long and up/upb skew above 3 ps

## Seen

The first sizing, with a two-fin set stack, a two-fin return pull-up and one inverter after the reset NAND, gave 45 ps of overlap at zero phase error and 3.6 ps of up/upb skew in benches/pfd_check.sp at tt, wire 1.

## Cause

The state node qupb took 13 ps to fall and 15 ps to rise, because the set stack and the return pull-up were small against the keepers. The two-fin state inverter also drove the upb driver, the reset NAND and both keepers, so the inverter path to upb was 3 ps slower than the pass-gate path to up.

## Fix

We went to a three-fin set stack, a four-fin return pull-up, a three-fin state inverter and a one-fin pass gate. The skew is now below 1 ps at every corner and wire setting we ran. The overlap then fell to 25 ps, which led to the next note (pfd-full-drive).
