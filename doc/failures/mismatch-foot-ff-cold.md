# mismatch: foot-level run stopped at ff_cold

## Seen

benches/mismatch_foot.sp at ff_cold, wire 1, stopped 3.9 ns into the run with "Timestep too small ... trouble with node en", with a 2.9 ps step and en driven through 1 kOhm. With en driven directly it stopped at 1.93 ns at xvco8.ring1, and with a 100 ps en edge at 4.15 ns at xvco7.ring1. tt and ss_hot had run.

## Cause

This is the ring start that fails at ff_cold, wire 1, in the oscillator and loop benches (design review, L3). Newton loses the ring's first edges at this step.

## Fix

The deck now drives en directly, as the oscillator grid does, and takes a 1.9 ps step, at which ff_cold, wire 1, runs (1.23 ps ran too). It costs about 3 CPU-seconds more than 2.9 ps. The start itself is still open under L3.
