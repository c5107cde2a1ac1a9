# bias: ring-leg unit current low at the slow crossings

## Seen

benches/bias_check.sp at the crossings (schematic, wire 1, merged repeats) put Iu R / vdd within 4% of 0.04 on both pump banks at every corner, but the nr bank, whose units the ring legs mirror, read well below it at the two slow crossings:

| corner | Iu R / vdd, nb bank | nr unit R / vdd | v(pr) - v(xr) | v(x) - v(xr) |
|---|---|---|---|---|
| tt | 0.0406 | 0.0390 | 57 mV | 7.6 mV |
| ss_hot | 0.0411 | 0.0389 | 62 mV | 10.6 mV |
| ss_cold | 0.0398 | 0.0365 | 31 mV | 13.3 mV |
| ss_passive_low | 0.0401 | 0.0350 | 39 mV | 24.9 mV |

The nr unit is the nr bank's current over its 40 units, times 8 kOhm x rscale over vdd. The voltages come from an operating point of the same bias with one ring-leg unit as load.

## Cause

The nr branch copies the servo's output device with a follower of its own (Nrout, 40 units on og) into Rbr, so its current is right only while xr sits at the level of x. The follower's drain (pr) hangs one pmos diode drop under vdd. At 0.665 V on ss models that drop is largest cold, or hot with the 25% more current that low resistors bring, and the follower is left with 31 to 39 mV across it. It then runs in triode, xr falls 13 to 25 mV under x, and the legs lose 9 to 13% of their current. Nout itself does not suffer, because its drain (pb) sits 0.36 V or more above ground.

## Fix

None yet, since the circuits were not changed in these runs. The follower needs some 50 mV more drain voltage at 0.665 V, for example from a pmos diode of lower threshold or more fins (Nrp and Nrf). Until then the cases are listed in the pending file. Note that the oscillator benches feed the legs from an ideal source of one Iu a unit, so at these two crossings they give the ring 9 to 13% more current than the bias as drawn.
