# cp: leakage with the pump off and up or dn held

## Seen

benches/cp_leak.sp at ss_hot, wire 1, read below 0.1 nA into vctrl with up and dn low, but 350 to 440 nA with up held and 470 to 550 nA with dn held, while en was low.

## Cause

With en low only the cascode gates were parked (vcp at vdd, vcn at vss). The weights below stayed on, so each 64-fin lvt cascode sat at zero gate drive with its full drain voltage, and with up or dn high its leakage went straight through the open steering switch into vctrl.

## Fix

Two clamps now pull us below vcp and ds above vcn while en is low, so both cascodes are reverse biased, and the cascodes are rvt. The worst state now leaks 0.36 nA at ss_hot and 0.58 nA at ff_hot_low. The clamps carry the weights' current while the pump is off, so the pump draws up to 125 uA at ss_hot and 194 uA at ff_hot_low at code 15, dump buffer included.
