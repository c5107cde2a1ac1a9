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

## Second fix

The dip correction needed two start runs (5.9 CPU-minutes at tt) and 20 ns of reset in every
loop run. The deck now holds vctrl and vc1 at the start voltage through ideal bench switches
while the supplies ramp and the dividers leave reset (at 8 ns), and opens them 0.1 ns before the
first divided edge, which one start run with the holds kept closed finds. In a 3-cycle check at
tt, wire 1 (band 6, code 7, 0.350255 V) the lock run's first divided edge fell within 0.01 ps of
the start run's, and vctrl read +0.03 mV at that edge. The release of the dividers' reset alone
had moved vctrl by -0.1 mV, which is why the holds stay closed past it.

A first version held vctrl alone. vc1, behind R with R C1 near 150 ns, still took the ramp's
charge through the preset's switches, and after the release vctrl followed it down within R C2:
the tt lock run (wire 1, band 6, code 7, 0.349331 V) climbed from -10 ps to +17 ps and read a
worst edge error of 17.8 ps, a mean of 12.3 ps and -58.8 dBc, and ff_cold 27.1 ps, 15.9 ps and
-54.5 dBc. With vc1 held too, the first 16 cycles of the same tt start stayed within -10 to
+4.1 ps, where the vctrl-only hold had reached +17.0 ps.
