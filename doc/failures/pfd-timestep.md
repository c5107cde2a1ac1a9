# pfd: timestep too small with a 2 ps maximum step

## Seen

benches/pfd_check.sp at ff_cold, wire 1, stopped with "Timestep too small ... trouble with node refmid" 1.06 ns into the run when the maximum step was 2 ps. With 1.9, 2.1 and 3.1 ps it stopped at other times between 1.0 and 9.1 ns. tt and ss_hot ran.

## Cause

The stops fall on no source breakpoint, so this is not the rounding clash of divn-timestep-on-breakpoint. Newton fails on the input buffer edges at the fast, cold corner unless the step is kept near 1 ps, as with other kit-device runs in this project.

## Fix

The testbench uses a maximum step of 0.9 ps. It then runs at tt, ss_hot and ff_cold (wire 1 and 2) and at ss_cold and ff_hot_low (wire 1), each in about 100 s.
