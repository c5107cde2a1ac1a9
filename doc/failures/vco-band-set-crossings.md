# vco: band set over the crossings

The ring's foot current is a base leg and four binary band legs, all counted in ring-leg units mirrored from nr, plus the degenerated tuning leg on vctrl. As drawn, 280 base units and band legs of 40, 80, 160 and 320 units give 880 units at band 15. The crossings need band 0's bottom at ff_hot to fall from 3.852 to 3.0 GHz and band 15's top at ss_cold to rise from 4.360 to 5.0 GHz, with at least 3% overlap of adjacent bands at both.

We changed only circuits/vco.sp, on three copies of the project at commit d5fc277, before the nr diode and feed went to 44 fins. The unit lines were written by a short script as copies of the drawn unit, each with its own delvtrand term and wire load, and without m=. Every band switch keeps two fins a unit. The tuning leg is as drawn in all three attempts (Nt 1120 fins, Rt 386 Ohm times rscale). Each corner was run in its copy with `signoff sim signoff/komring.toml osc --corner C --at wire=1 -j 1` (schematic, wire 1, nr held). signoff exits with 1 on every run, at least because the two 3 sigma rows have no figure yet, which is outside this task.

| set | base units | band legs b0 to b3 | switch fins Ns0 to Ns3 | units at band 15 |
|---|---|---|---|---|
| drawn | 280 | 40, 80, 160, 320 | 80, 160, 320, 640 | 880 |
| attempt 1 | 175 | 47, 94, 188, 376 | 94, 188, 376, 752 | 880 |
| attempt 2 | 220 | 60, 120, 240, 480 | 120, 240, 480, 960 | 1120 |
| attempt 3 | 175 | 63, 126, 252, 504 | 126, 252, 504, 1008 | 1120 |

The osc bench counts clock edges from 4 to 12 ns and needs at least ten. Where a run failed, or where the figure depends on how far the ring has settled, we also read the stored band grid (osc_bands/grid.dat) with the bench's own edge detector over 8 to 12.5 ns only. Those readings are marked "grid" and are not bench figures.

## Sizing model

The drawn ff_hot grid of the osc bench fits f = A (N + t)^p over all 32 band ends within 0.1%, with N the leg units on, p = 0.63 and t an offset for the tuning leg (28 units at the bottom of the window and 208 at the top). The offsets are fit parameters and not the leg's current, which the probe below gives. The attempt 1 grid at ss_cold (edges after 8 ns) gives p = 0.80 within 0.2%. We sized the legs with these fits, and they predicted band 0's bottom at ff_hot and band 15's top at ss_cold within about 1% in every run that completed.

A DC probe of one leg unit and the tuning leg, with nr at the bias's operating point and the foot held at 0.40 V, gives the unit current and the tuning leg's current in units.

| corner | Iu (uA) | tuning leg at 0.20 V (units) | at 0.45 V (units) |
|---|---|---|---|
| ss_cold | 2.56 | 32 | 202 |
| tt | 3.47 | 49 | 200 |
| ff_hot | 4.91 | 70 | 201 |

## Attempt 1: lighter base, same total

We moved 105 units from the base to the band legs, 175 base units and 47 units a bit, so that the ff_hot fit puts band 0's bottom at 2.95 GHz while band 15 keeps 880 units.

| corner | fmin_ghz | fmax_ghz | overlap_pct | kv_over_f_per_v | band_span_steps_min | cpu_min_total |
|---|---|---|---|---|---|---|
| ss_cold | failed | failed | failed | failed | failed | 4.457 |
| ff_hot | 2.980 | 8.538 | 8.20 | 1.022 | 3.715 | 8.227 |

At ff_hot band 0's bottom is 2.980 GHz, 20 MHz under 3.0 GHz, and all three range rows are met. The ss_cold run stopped in the band grid with "ring b0lo gave 8 edges between 4e-09 and 1.2e-08 s". Band 0 at 0.20 V gave its first edge at 5.61 ns, 4.1 ns after en, and settled near 1.08 GHz (grid). A single-ring transient of that point shows the cause. The supply ramp lifts the foot through the rail capacitor (9.6 pF at ss_cold) to 0.65 V, and the legs then pull it down at about 54 mV/ns to its level of 0.40 V, which it reaches near 5 ns. The tap swings by less than 20 mV before that. The delay to the first edge times the foot current was nearly the same for bands 0 to 4 (1080 to 1140 unit ns, counted from the end of the supply ramp), as a fixed charge on the rail capacitor would give. The grid gives band 15's top at ss_cold as 4.357 GHz, unchanged with the same total and still 13% under 5.0 GHz, and the least overlap there as 10.66%. A lighter base therefore fixes the bottom at ff_hot, but band 0 at ss_cold then starts too late for the bench.

## Attempt 2: heavier total, base held for the start

The ss_cold fit asks for about 1080 units at band 15 for 5.0 GHz, and we took 1120 to leave room for compression. In the attempt 1 grid band 1 at ss_cold (222 units plus the tuning leg) gave 11 edges, so we set the base to 220 units and the bits to 60 units.

| corner | fmin_ghz | fmax_ghz | overlap_pct | kv_over_f_per_v | band_span_steps_min | cpu_min_total |
|---|---|---|---|---|---|---|
| ss_cold | 1.432 | 5.104 | 7.79 | 0.575 | 3.008 | 8.322 |
| ff_hot | 3.389 | 9.673 | 5.92 | 1.014 | 2.908 | 8.181 |

Band 15's top at ss_cold is 5.104 GHz, 2.1% over 5.0 GHz, and the overlap is 7.79% at ss_cold and 5.92% at ff_hot, so the drawn tuning leg still covers steps of 60 units. Band 0's bottom at ff_hot is 3.389 GHz, 13% over 3.0 GHz. Band 0 at ss_cold gave 11 edges, the first at 4.78 ns, so the bench's fmin of 1.432 GHz still includes the start. The grid gives 1.281 GHz, so the bench reads that end 12% high. Note that the drawn set's 1.572 GHz at ss_cold may carry part of the same error, which was not checked. The bench also printed slope_ratio_min 0.614 and supply_sensitivity 0.074 at ss_cold, against 1.003 and 0.006 at ff_hot, and we did not examine them further.

## Attempt 3: both changes together

We took the base of attempt 1 and the total of attempt 2, 175 base units and 63 units a bit.

| corner | fmin_ghz | fmax_ghz | overlap_pct | kv_over_f_per_v | band_span_steps_min | cpu_min_total |
|---|---|---|---|---|---|---|
| ss_cold | failed | failed | failed | failed | failed | 5.208 |
| ff_hot | 3.004 | 9.672 | 5.78 | 0.969 | 2.753 | 8.782 |
| tt | 1.711 | 6.872 | 6.99 | 0.769 | 2.830 | 8.301 |

The ss_cold run failed as in attempt 1 ("ring b0lo gave 8 edges"), because band 0 is the same circuit. The grid gives band 15's top at 5.102 GHz, band 0's bottom at 1.081 GHz and the least overlap at 7.62%. At ff_hot band 0's bottom is 3.004 GHz and misses the row by 4 MHz, although the base is that of attempt 1 (2.980 GHz). The larger band switches leak more while off. An off slvt fin at ff_hot with 0.40 V across it carries 25.8 nA (DC probe), so the 480 extra fins add 12.4 uA, about 2.5 units, and that is about 0.7% in frequency at p = 0.64. The overlap is 5.78% at ff_hot. At tt all three rows are met (1.711 to 6.872 GHz, 6.99%). Band 0 there gives its first edge 0.08 ns after en and its foot settles at 0.47 V by about 3 ns, so the bench and the grid agree for band 0.

## What the band set needs

- Band 15 at ss_cold needs about 1120 units for 5.10 GHz. That leaves 2% for the legs' common spread, which was not run.
- With 60 to 63 units a bit the least overlap is 5.8 to 7.8% at the crossings and 7.0% at tt, so the tuning leg is not the limit. A stronger tuning leg raises its own current at 0.20 V at both crossings, so it would not lower band 0 at ff_hot. In the DC probe Nt at 2240 fins adds 8 units at ss_cold and 13 at ff_hot, and Rt at 340 Ohm adds 2 and 7.
- Band 0 at ff_hot needs about 245 units at 0.20 V, of which the tuning leg gives about 70. With 1890 switch fins the base must then be 174 units or fewer, each unit being worth about 8 MHz there, before any margin for the 3 sigma rows.
- Band 0 at ss_cold then carries about 205 units (the base plus 32 from the tuning leg), starts about 4 ns after en and gives the bench 8 edges. With about 252 units it gave 11.

The two ends of band 0 therefore cannot both be met by leg weights alone on the bench as it is. The tuning leg carries 38 units more at 0.20 V at ff_hot than at ss_cold, and Iu is 1.9 times larger at ff_hot than at ss_cold. The start at ss_cold must become independent of band 0's current before a base of 174 units or fewer can pass the osc bench there, for instance by not lifting the foot through the rail capacitor during the supply ramp. A bias unit that falls with temperature (the other fix named in the failure note) would narrow the 1.9 times spread instead. A fifth band bit is not needed for overlap, because four bits of 60 to 63 units cover the crossings with more than 5% overlap. Note that tests/faults/circuit_vco_band_bits_crossed.patch is written against the drawn legs and would have to be redone for any of these sets.

## The same three sets at the hot crossings with low passives

ff_hot_low (ff, 0.665 V, 125 C, passives -20%) and ss_passive_low (ss, 0.665 V, 125 C, passives -20%) are not signoff corners, but the crossing runs found band 0 too fast at both. We applied each attempt's circuits/vco.sp to a clone of commit fcda477, which has the nr diode and feed at 44 fins, and ran `python3 -m komring.bench osc --corner C --wire 1` once at each corner (schematic, wire 1, nr held). The drawn set at ff_hot_low was run the same way on an unchanged clone. The drawn set's figure at ss_passive_low is the one already in the pending list.

| set | ff_hot_low fmin_ghz | fmax_ghz | overlap_pct | ss_passive_low fmin_ghz | fmax_ghz | overlap_pct |
|---|---|---|---|---|---|---|
| drawn | 3.633 | 7.907 | 7.16 | 3.279 | not rerun | not rerun |
| attempt 1 | 2.822 | 7.904 | 6.77 | 2.521 | 7.321 | 7.39 |
| attempt 2 | 3.203 | 8.985 | 4.74 | 2.866 | 8.327 | 5.21 |
| attempt 3 | 2.845 | 8.984 | 4.60 | 2.531 | 8.326 | 5.07 |

Every run passed the bench and took 6.7 to 7.7 CPU-minutes. Attempts 1 and 3 bring band 0 under 3.0 GHz at both corners, and attempt 2 does so at ss_passive_low only. With the 175-unit base of attempts 1 and 3, band 0 at ss_cold starts too late for the osc bench, as shown above, so neither set was adopted. The two crossings are therefore within reach of the leg weights once the start at ss_cold no longer depends on band 0's current. No mismatch was drawn in these runs.
