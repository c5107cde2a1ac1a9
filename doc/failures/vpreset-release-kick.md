# vpreset: vc1 jumps when the holds are released

## Seen

In the settling testbench at tt, wire 1, vc1 moved by 0.86 mV in the 100 ns after hold_mid was released. vctrl jumped by 5 mV and then shared its charge into C1.

## Cause

The foot switch opens on the hold line itself, but the output switches open two gate delays later (about 100 ps with the first NOR). In that gap the bus rose toward vdd through Rtop and pushed charge through the still-closed switches, mostly into C2 on vctrl.

## Fix

We made the any-hold inverters stronger and added 1 pF (scaled by cscale) from the bus to vss. The bus now moves only a few mV before the switches open. The kick measured 0.14 mV at tt, 0.09 mV at ss_hot, 0.29 mV at ff_cold and 0.25 mV at ff_hot_low (wire 1). The bus capacitor adds about 4 ns to the lo to hi settling.
