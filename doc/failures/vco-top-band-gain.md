# vco: oscillator gain short in the top bands

## Seen

The first full tuning run (benches/vco_tune.sp, tt, wire 1, tuning resistor 2.3 kOhm, base leg 35 Iu, ring 430/370 fins) covered 2.67 to 6.33 GHz, 9% faster than planned, and Kv/f fell to 0.64 /V in band 15 and 0.69 /V in band 13. After the ring was widened to 475/410 fins and the resistor cut to 2.0 kOhm (base 32 Iu), tt and ff_cold passed, but ss_hot (wire 1) still gave Kv/f of 0.67 /V in band 15 and 0.70 /V in band 14.

## Cause

The NAND had been changed from two lvt devices of twice the width to two slvt devices of the inverter width, which removed about 10% of the ring capacitance. Kv/f is the tuning span over the total foot current, and at ss_hot the span shrinks more than Iu does (the resistor grows by 20% while the slvt offset current rises with temperature), so the top bands lose gain first.

## Fix

The tuning resistor is now 1.8 kOhm and the base leg 30 Iu, which widens the span by about 11% and keeps the bottom of band 0 where it was.
