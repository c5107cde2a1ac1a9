# cp: dump node away from vctrl

## Seen

A first dump buffer mirrored its input device's current into a diode-connected twin at dump, with no loop. With up and dn low, dump sat 34 mV above vctrl at 0.2 V and 31 mV below at 0.465 V at code 3, ss_hot, and up to 61 mV away at code 15. ua sat a further 60 mV away at the low end.

## Cause

Without gain, every difference in drain voltage between the twin devices and between the two load devices shows up at dump, and these short devices are strongly drain-dependent. The up dump switch was also weak at low vctrl, where its source sits near 0.2 V, and unlike the output switch.

## Fix

The buffer is now a differential pair with a mirror load and a resistor tail, in unity gain. With up and dn low, dump sits within 20 mV of vctrl at code 3 at ss_hot. At code 15 it is 43 mV high at 0.2 V (ss_hot), where the buffer's tail current is smallest and it also absorbs the difference of the two pump currents. The dump switches are now twins of the output switches, so ua and da do not move when the current is steered. benches/cp_pulse.sp reads the net charge per cycle that remains.
