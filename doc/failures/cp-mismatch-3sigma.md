# cp: 3 sigma of up/down mismatch above 20% at code 3

## Seen

benches/cp_mismatch.sp at tt, wire 1, over 30 seeds with every transistor of bias and cp drawn: mean +4.3%, sigma 23%, 3 sigma 69% at code 3 and vctrl at mid. The target is 20%.

## Cause

The interface banks carry Iu/16 per one-fin device, which puts every unit deep in weak inversion (gm/Id of 31 to 34 /V at tt). A 15 mV offset then moves a unit's current by about 48%, and the 16 units of a bank average it only to 12%. The ratio of up to down current carries four independent averages: the up weights against the pb bank's average, the nb feed against the same average, the nb bank, and the down weights against the nb bank. At code 3 that is about 7%, 12%, 13% and 8%, or 19% sigma in all, before the pump's own devices. The run with only those devices drawn read 20.8%.

## Fix

None within the interface. The 20% target needs a sigma near 6.7%, which with these units takes roughly 200 units in each of the four groups, or units biased well out of weak inversion. Shorter overlap in the detector scales the phase error it causes. The figure is left as a listed miss.
