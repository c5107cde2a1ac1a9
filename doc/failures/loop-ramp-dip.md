# loop: the supply ramp takes charge off the filter

## Seen

In the loop bench at tt, wire 1, vctrl was set to the lock voltage (0.3373 V) by .ic, and read
0.3335 V once the 300 ps supply ramp was over. The first 16 cycles then ran slow and the edge
error went from -50 ps to +28 ps instead of towards zero. With no reference, vctrl came back
with R C2 (about 5 ns) to 0.3364 V, about 0.9 mV below where it started.

## Cause

The gates and switches on vctrl and vc1 take charge as the supplies rise: a few mV on C2 alone,
and about 17 fC in all, which stays on the 18.6 pF of the filter.

## Fix

The dividers leave reset at 20 ns, after R C2 has settled. A first short run measures the offset
that remains, and the loop starts both filter capacitors that much higher. The bench prints
what is left just before the first divided edge as vctrl_start_error_mv.
