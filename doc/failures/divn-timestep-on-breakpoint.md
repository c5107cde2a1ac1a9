# divn: run stopped exactly on a clock breakpoint

## Seen

benches/div_check.sp at ss_hot, wire 2, with a maximum step of 1 ps stopped in the first frequency-sweep run (2 GHz input, M = 7) at exactly 8.000 ns with "Timestep too small ... trouble with node vm3#branch". With 1 kOhm in series with the mode sources it stopped at the same time on vrstb#branch. The 4 GHz runs for M = 6 to 10 had passed.

## Cause

8.000 ns is a breakpoint of the input clock source (the start of a rising edge). The same run passes with a maximum step of 0.8, 0.99 or 1.1 ps, so we take it as a rounding clash between the 1 ps step grid and that breakpoint, which left a step of about 1e-24 s.

## Fix

The divider and detector testbenches use a maximum step of 0.9 ps. The series resistors on the mode sources were not kept.
