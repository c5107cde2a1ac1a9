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

Nrp and Nrf are pmos_lvt with 44 fins, the third of the attempts below. The follower keeps 57 mV at
ss_cold and 79 mV at ss_passive_low, and the nr unit reads 0.0386 to 0.0413 at the five corners
run. The unit rises 4.5% at tt, so every band moves up by about 3.5%. Before the change went in,
the loop bench at tt and ff_cold, the osc bench and the model bench at ff_cold (each at wire 1) were
run on it, and every row they judge was met (lock 6.57 and 9.79 ps, static phase error 16.6 and
17.8 ps, band 0 at 2.514 GHz and band 15 at 6.967 GHz at ff_cold, bandwidth 7.85 to 9.31 MHz at
ff_cold).

## Attempts

Every ring leg mirrors the nr bank. The nr branch copies the servo's output device (Nout, 32 fins at 8 Iu) with its own follower (Nrout0..39, 4 slvt fins per Iu) into Rbr, and its drain pr hangs one pmos diode drop (Nrp) under vdd. Nrf, a copy of the diode, feeds the bank. At 0.665 V on ss models the follower has 30 to 39 mV across it, so it runs in triode and xr falls under x. We tried three resizings of Nrp and Nrf, each kept matched, with no other device changed.

Every run used a copy of the project at commit 800f3b4 with the one change, run with

```
python3 -m komring.crossings --corners tt,ss_hot,ff_cold,ss_cold,ss_passive_low --blocks bias --jobs 2 --folder build/crossings
```

Attempts 1 and 2 ran side by side with `--jobs 1` each, so no more than two ngspice processes ran at a time. The command accepted all five corners.

benches/bias_check.sp prints the bank figures but no node voltages. The headroom columns come from a separate operating point outside the project, which has the same bias, the same consumer replicas and en high with the bypass open, on the merged netlist and header of each bias_check run. Its baseline figures match the failure note to within 1 mV. In the tables, "follower" is v(pr) - v(xr), the Nrout drain-source voltage, and "diode" is vdd - v(pr).

### Baseline

| corner | Iu R / vdd, nb bank | nr unit R / vdd | follower | v(x) - v(xr) | diode |
|---|---|---|---|---|---|
| tt | 0.04061 | 0.03896 | 56.5 mV | 7.6 mV | 373 mV |
| ss_hot | 0.04110 | 0.03888 | 62.1 mV | 10.6 mV | 348 mV |
| ff_cold | 0.04067 | 0.03948 | 59.3 mV | 4.9 mV | 389 mV |
| ss_cold | 0.03983 | **0.03651** | 30.1 mV | 13.3 mV | 385 mV |
| ss_passive_low | 0.04012 | **0.03496** | 39.1 mV | 24.9 mV | 387 mV |

This reproduces the pending rows. CPU time was 4.79 minutes.

### Attempt 1: slvt diode and feed

In circuits/bias.sp, Nrp and Nrf go from pmos_lvt, nfin=24 to pmos_slvt, nfin=24.

| corner | Iu R / vdd, nb bank | nr unit R / vdd | follower | v(x) - v(xr) | diode |
|---|---|---|---|---|---|
| tt | 0.04061 | 0.04122 | 107.8 mV | 1.4 mV | 315 mV |
| ss_hot | 0.04110 | 0.04167 | 109.9 mV | 2.6 mV | 292 mV |
| ff_cold | 0.04067 | 0.04145 | 113.2 mV | 0.8 mV | 331 mV |
| ss_cold | 0.03983 | 0.03930 | 75.0 mV | 1.5 mV | 329 mV |
| ss_passive_low | 0.04012 | 0.03861 | 71.4 mV | 7.3 mV | 337 mV |

All five corners pass. The diode drop falls 50 to 57 mV at 0.665 V. ss_passive_low is still partly in triode (7.3 mV from x to xr) and keeps only 1.5% of margin to 0.038. ss_hot keeps 0.8% to 0.042. CPU time was 4.84 minutes.

### Attempt 2: lvt diode and feed, 48 fins

In circuits/bias.sp, Nrp and Nrf go from pmos_lvt, nfin=24 to pmos_lvt, nfin=48.

| corner | Iu R / vdd, nb bank | nr unit R / vdd | follower | v(x) - v(xr) | diode |
|---|---|---|---|---|---|
| tt | 0.04061 | 0.04092 | 100.8 mV | 1.8 mV | 322 mV |
| ss_hot | 0.04110 | 0.04154 | 115.5 mV | 2.1 mV | 286 mV |
| ff_cold | 0.04067 | 0.04114 | 99.1 mV | 1.4 mV | 345 mV |
| ss_cold | 0.03983 | 0.03875 | 61.0 mV | 3.1 mV | 344 mV |
| ss_passive_low | 0.04012 | 0.03947 | 85.5 mV | 4.0 mV | 320 mV |

All five corners pass. More fins lower the diode drop most at hot (67 mV at ss_passive_low against 41 mV at ss_cold), while the slvt flavour of attempt 1 lowers it most at cold (57 mV against 50 mV). The worst margins are 1.9% at ss_cold and 1.2% at ss_hot. CPU time was 4.87 minutes.

### Choice of the third attempt

Both attempts lift the top corners above the nb bank's figure. The reason is that the feed's source-drain voltage (vdd - v(nrd), 330 to 406 mV) is set by the nr bank and does not follow the diode. With a lower diode drop the feed sits up to 78 mV further into saturation than the diode it copies, and it carries a few percent more. The upper limit at ss_hot therefore bounds how far the diode can drop. Before committing a third full run, we swept the diode and feed size with the operating-point deck alone. The nr unit was taken as the feed current over 40, and its figures for the drawn bias and the first two attempts match the bench to four digits.

| Nrp, Nrf | tt | ss_hot | ff_cold | ss_cold | ss_passive_low |
|---|---|---|---|---|---|
| lvt, 24 (drawn) | 0.0390 | 0.0389 | 0.0395 | 0.0365 | 0.0350 |
| lvt, 36 | 0.0402 | 0.0407 | 0.0405 | 0.0381 | 0.0380 |
| lvt, 40 | 0.0405 | 0.0410 | 0.0407 | 0.0384 | 0.0386 |
| lvt, 44 | 0.0407 | 0.0413 | 0.0410 | 0.0386 | 0.0391 |
| lvt, 48 | 0.0409 | 0.0415 | 0.0411 | 0.0388 | 0.0395 |
| lvt, 56 | 0.0413 | 0.0419 | 0.0415 | 0.0390 | 0.0401 |
| lvt, 64 | 0.0415 | **0.0423** | 0.0418 | 0.0393 | 0.0405 |
| slvt, 20 | 0.0407 | 0.0408 | 0.0410 | 0.0388 | **0.0371** |
| slvt, 24 | 0.0412 | 0.0417 | 0.0415 | 0.0393 | 0.0386 |
| slvt, 28 | 0.0416 | **0.0423** | 0.0418 | 0.0396 | 0.0396 |
| slvt, 32 | 0.0419 | **0.0427** | 0.0421 | 0.0399 | 0.0403 |
| slvt, 48 | **0.0429** | **0.0440** | **0.0431** | 0.0406 | 0.0420 |

The two changes together (slvt at 48 fins) fail at tt, ss_hot and ff_cold, so we did not run them as an attempt. We also left Nrout alone. More fins per unit would break its 4 fins per Iu match to Nout, and wherever the follower is saturated xr would rise above x. That would push tt and ss_hot up, where the margin is already smallest. The sweep gives the best balance of the two limits at lvt with 44 fins, so that became attempt 3.

### Attempt 3: lvt diode and feed, 44 fins

In circuits/bias.sp, Nrp and Nrf go from pmos_lvt, nfin=24 to pmos_lvt, nfin=44.

| corner | Iu R / vdd, nb bank | nr unit R / vdd | follower | v(x) - v(xr) | diode |
|---|---|---|---|---|---|
| tt | 0.04061 | 0.04073 | 95.5 mV | 2.2 mV | 328 mV |
| ss_hot | 0.04110 | 0.04130 | 109.0 mV | 2.6 mV | 293 mV |
| ff_cold | 0.04067 | 0.04096 | 94.5 mV | 1.7 mV | 350 mV |
| ss_cold | 0.03983 | 0.03857 | 56.9 mV | 3.7 mV | 349 mV |
| ss_passive_low | 0.04012 | 0.03909 | 78.9 mV | 5.4 mV | 328 mV |

All five corners pass. The worst margins are 1.4% at ss_cold and 1.8% at ss_hot. CPU time was 4.62 minutes.

### Other figures and cost

In every attempt the nb and pb figures were unchanged to five digits, since nothing upstream of og moved. The Iu feed start after en stayed at 1.3 to 2.7 ns, and the bias_start settling (nr line, bypass opened at 320 ns) became 2 to 10 ns shorter at every corner (a3 took 79 to 215 ns against a limit of 400 ns). The four crossings runs took 19.1 CPU-minutes, the operating points for the headroom columns took 0.05 and the sweep took 0.17, for about 19.3 CPU-minutes in all.

### Shift at tt

Every ring leg's current moves with the nr unit, so a change at tt shifts every band. At tt the nr unit rises from 0.03896 to:

- 0.04122 with attempt 1 (+5.8%)
- 0.04092 with attempt 2 (+5.0%)
- 0.04073 with attempt 3 (+4.5%)

The oscillator benches drive the legs from an ideal unit of exactly 0.04. Against that unit, the drawn bias moves at tt from 2.6% low to 1.8% high with attempt 3, and at ss_hot from 2.8% low to 3.3% high. The oscillator benches and the range were not rerun, so the effect on the bands is inferred from the current alone.

### Result

Every attempt puts the nr unit within 0.038 to 0.042 at all five corners (tt, ss_hot, ff_cold, ss_cold and ss_passive_low). Attempt 3 (Nrp and Nrf as pmos_lvt with 44 fins) has the largest worst-case margin, 1.4% at ss_cold, and the smallest shift at tt, +4.5%. Attempt 2 (48 fins) is close behind, with margins of 1.2% at ss_hot and 1.9% at ss_cold. Attempt 1 (slvt) has the least margin, 0.8% at ss_hot. The remaining spread of about 7% between ss_cold and ss_hot comes from the feed copying the diode at a different drain voltage, and no diode size in the sweep removes it. We recommend attempt 3, and the oscillator's range should then be judged again with the bias as drawn, because the band positions move up at every corner. These runs draw no mismatch. The ff_hot_low and ff_passive_high crossings were not run.
