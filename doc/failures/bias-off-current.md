# bias: supply current with en low above leakage

## Seen

With en low, benches/bias_check.sp read an off supply current of 24.7 nA at ff_cold and 785 nA at ss_hot (wire 1). At -40 C nearly all of it ran through the cascode gate replica.

## Cause

The replica's start resistor then returned to vss, so vdd drove 22 nA through the replica diodes into it. At ss_hot the amplifier's pair leakage pulled its load diode down, and the load mirrored that into the device that holds og low.

## Fix

The start resistor returns to enb, and a one-fin pmos parks the amplifier's diode node at vdd when en is low. The off current is now 1.5 to 2.7 nA at the cold corners and 0.46 uA at ss_hot, 0.86 uA at ff_hot_low. What remains at hot is the leakage of the two feeds (32 pmos units in series with their off cascodes) and of the output device, all held at zero gate drive.
