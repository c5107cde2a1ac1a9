# divn: no operating point at ff_cold with clk high

## Seen

A first probe deck that drove divn directly from an inverter, with the clock source starting low (so clk high at time zero) and rstb low, found no operating point at ff_cold, wire 1. Gmin and source stepping both failed and every divn node read NaN. The same deck converged with clk low at time zero.

## Cause

With clk high the clocked pull-ups of the sample nodes are off. A sample node whose input is low is then held only by off devices, at -40 C by little more than gmin, and it feeds the hold and stage nodes around the counter loop. Newton lost the loop.

## Fix

Our testbenches start every divider clock low, as the loop does, because div2 holds q low while rstb is low. The deck also converges with .option rshunt=1e9 or gmin=1e-10. A deck that starts divn with clk high at ff_cold needs one of these or an .ic on the stage nodes.
