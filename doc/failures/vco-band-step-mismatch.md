# vco: band 7 to 8 step too wide under mismatch

## Seen

With every leg built of ring-leg units and 10 units on band bit 0 (base 70 units, ring at 950/820 fins), the foot currents of band 7 and band 8 over 30 seeds (benches/vco_leg_mismatch.sp through `python3 -m komring.leg_mismatch`, tt, wire 1, bias drawn too) gave a step of 1.02 nominal steps on average with a sigma of 0.34, so 2.04 at 3 sigma. Taken against band 7's own current, which removes the bias's common scale, the step was 0.97 with a sigma of 0.28 (1.81 at 3 sigma). Band 7's current itself spread by 12.6% (1 sigma), most of it from the bias.

## Cause

One unit (two lvt devices of two fins in series at about 3.5 uA) moves by about 23% (1 sigma) at 15 mV per device. The step weighs the 8u units of bit 3 against the 7u units of bits 0 to 2, so its sigma in nominal steps is about 0.23 times the square root of 15/u. Ten units a bit can't keep 3 sigma below 0.5.

## Fix

Bit 0 now switches 40 units, and the base leg, tuning leg, ring and rail capacitor were scaled by the same factor of four so that the band table stays where it was. The same run (tt, wire 1, 30 seeds) then gave a step of 0.99 against band 7's own current with a sigma of 0.108, so 1.31 at 3 sigma and 0.67 at -3 sigma, worst seed 1.21. Against the nominal step in microamps the figure is 0.99 with a sigma of 0.19, or 1.57 at 3 sigma, because band 7's current still spreads by 13.7% (1 sigma) with the bias's own offsets. That common part moves every band alike and is left to the bias, so the relative figure is the one that judges the legs. Its sigma per unit is about 18%, lower than first estimated.
