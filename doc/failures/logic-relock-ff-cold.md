# logic bench: no loss of lock after a 15% band shift at ff_cold

## Seen

In the CI run of commit aff866f the model bench's relock case failed at ff_cold (wire 1 and 2):
after every band dropped by 15% the loop model stayed locked for the whole microsecond that the
case waits for a loss of lock, with vctrl 207 mV above mid at the end.

## Cause

The case, not the logic. At ff_cold the lock band reaches more than 15% above the target before
vctrl meets the rail, so the loop tracked the shift without a cycle slip, and a count-based lock
detector rightly kept lock.

## Fix

The case drops every band by 15%, or by more where the lock band at vctrl = vdd would still come
within 10% of the target. On the fits of that run it shifts by 25.6% (tt), 23.6% (ss_hot) and
29.1% (ff_cold), loses lock within 0.04 us and relocks; in the CI run of commit 9b3f0ed
cal_failures reads 0 at all six settings. A shift the loop can track is the band_shift case's
subject (2%).
