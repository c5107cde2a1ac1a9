# Ring foot noise

The ring's legs mirror the bias's nr line, so any noise on nr reaches the foot current multiplied by the legs' gm. We keep the bias out of the ring's noise in two steps:

- The legs' gate line has a branch of its own at 40 Iu (about 140 uA at tt), a follower on the servo output into Rb/40 with a pmos mirror into a bank of 40 ring-leg units. The pump's banks at Iu/16 a fin no longer feed it.
- nr reaches the legs through Rnr (4 MOhm) and Cnr (32 pF), a pole near 1.2 kHz. A switch across Rnr (port byp) is closed while the bias starts and opened by the logic a fixed time later.

Past the pole, the filter resistor's noise at the legs' gate is its noise current over the admittance of Cnr. It falls only as one over the root of R, and it grows with the legs' gm, so it is the term that sets the filter. The bias core and the bank are 20 dB or more below it.

## Foot current noise

benches/foot_noise.sp holds the foot of one vco at a fixed level with its supply tied to the foot, so the current in that source is the legs' own, with band 8 and vctrl at mid. `make footnoise` runs it at ss_hot and tt and groups every device's share. The figures below are from the schematic at wire 1, with the ring as drawn when they were run (leg current 2.06 mA at ss_hot and 2.54 mA at tt at these foot levels). The foot levels are those of the first loop's ring at band 8 (0.36 V at ss_hot, 0.40 V at tt), not a measurement of the present ring.

| group | ss_hot, 1 MHz | ss_hot, 10 MHz | tt, 1 MHz | tt, 10 MHz |
|---|---|---|---|---|
| legs | 2.06e-11 | 1.95e-11 | 2.22e-11 | 2.09e-11 |
| filter (Rnr and the open bypass) | 6.82e-12 | 6.82e-13 | 1.15e-11 | 1.15e-12 |
| bias core | 3.0e-13 | 2.9e-14 | 4.6e-13 | 4.4e-14 |
| nr bank | 6.4e-14 | 6.0e-15 | 9.9e-14 | 9.3e-15 |
| bias share (core, filter, bank) | 6.83e-12 | 6.83e-13 | 1.15e-11 | 1.15e-12 |

All values are foot current noise in A/rtHz. The bias share sits 9.6 dB under the legs at 1 MHz at ss_hot and 5.8 dB under at tt. From 3 MHz up (1 MHz steps to 10 MHz) it is at least 18.8 dB under at ss_hot and 14.9 dB under at tt. The limit is no more than the legs' own at 1 MHz and at least 6 dB under from 3 MHz up, so both corners pass. Note that these are foot current densities, not phase noise. The VCO's phase noise also needs the ring's own inverters, which this bench does not include.

The leakage of the legs' gates flows through Rnr and lowers nr by 0.41 mV at ss_hot and 0.28 mV at tt in the same runs, about 1% of the leg current.

## Start

benches/bias_start.sp ramps the supply with en low, raises en in 500 ps through 1 kOhm, and holds byp high until a fixed time after en (320 ns in the final deck), as the logic will. It compares one ring-leg unit's current with the operating point of the same bias with the bypass open. Schematic, wire 1:

| corner | Cnr, Rnr, bypass | leg unit within 1% | error after the bypass opens | Iu feed within 1% |
|---|---|---|---|---|
| tt | 20 pF, 1 MOhm, 32 fins, opened at 300 ns | 100 ns | -0.03% | 5.3 ns |
| ff_cold | 20 pF, 1 MOhm, 32 fins, opened at 300 ns | 58 ns | -0.05% | 5.0 ns |
| ss_cold | 20 pF, 1 MOhm, 32 fins, opened at 300 ns | 158 ns | -0.01% | 7.1 ns |
| ss_hot | 32 pF, 4 MOhm, 32 fins, opened at 300 ns | 255 ns | -0.28% | 4.6 ns |
| ss_hot | 32 pF, 4 MOhm, 64 fins, opened at 320 ns (final) | 223 ns | +0.01% | 4.6 ns |
| ss_cold | 32 pF, 4 MOhm, 64 fins, opened at 320 ns (final) | 218 ns | +0.06% | 3.2 ns |
| tt | 32 pF, 4 MOhm, 64 fins, opened at 320 ns (final) | 139 ns | +0.05% | 2.0 ns |

The start is charge-limited: the 40 Iu of the branch charge Cnr through the switch, and the bank's 1/gm sets the last part. With the final filter, ss_hot, ss_cold and tt were run, and the ring-leg unit is within 1% by 223 ns at the slowest of them, so the bias is settled within 400 ns of en with the bypass included. ff_cold was run only with the 20 pF filter. The Iu feed figures of the final rows come from the pump's banks as they stood at that time.
