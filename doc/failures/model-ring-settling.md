# model: the band table read rings that had not settled

## Seen

The first band table of the model bench (tt, wire 1, vco with a 2 pF rail capacitor) took the ring's frequency against its foot current from free-running rings read 5 to 10.5 ns into the run. A check ring (band 10 at hold_hi) that the table did not use was predicted 1.5% low, and its frequency was still rising by about 1% a nanosecond at the end of the window.

Once the ring was measured with its foot held (below), the free check ring still read 1.2% above the table with the vco of 8 pF. Its nr sat 1.3 mV above the DC level the legs were measured at.

## Cause

The free rings started slowly, because the foot had to climb to its running level through the rail capacitor, and each ring was still speeding up by a different amount. The later miss came from the supply ramp, which kicks nr through the legs' gates. The bias's nr filter then holds that kick for microseconds, far longer than the run.

## Fix

The ring alone is run with its foot held by a source at eight levels, which settles within a nanosecond and gives the ring's frequency and current against foot voltage. A band's operating point is where the legs' DC current at that foot voltage equals the ring's. Free-running rings are kept only for the check and the supply sensitivity. They are read from 16 to 22 ns with nr held at the legs' own DC level. The check ring now agrees within 0.12% (tt, wire 1).
