# vpreset: timestep too small on hold edges

## Seen

The first settling testbench (benches/vpreset_settle.sp, wire 1) stopped with "Timestep too small ... trouble with node hold_lo" at tt and ff_cold, 100 ps after the release edge at 2.7 us. With Gear, ff_hot_low stopped in the same way. When four-fin inverters replaced the 1 kOhm hold sources, tt, ff_cold and ss_cold all stopped, on the edges at 1.2 us or 2.7 us.

## Cause

The time step grew to about 30 ps while the foot switches, the any-hold gate and the big switches were still moving, and Newton then failed at every smaller step. A bare three-input NOR of kit devices with inverter drivers failed alone, so the cause is not one node of the preset. Changes to reltol, vntol, xmu, gmin, itl4 or the integration method only moved the failure to another corner or edge. With gate tunnelling turned off in a copy of the TT models, the NOR stack nodes ran off to more than 100 V.

## Fix

- The any-hold gate is now three pull-downs against a 50 kOhm load followed by two inverters, so there is no series stack and no floating inner node.
- The testbench places breakpoints every 5 ps for 300 ps after each hold edge (a PWL of 61 points in a small subcircuit, repeated with a delay), at default tolerances and trap.

With both changes the settling testbench ran at tt, ss_hot, ff_cold, ff_hot_low and ss_cold with hold edges of 10, 20 and 35 ps, and all 15 runs completed. Any other deck that switches the holds should keep the step small near the edges in the same way.
