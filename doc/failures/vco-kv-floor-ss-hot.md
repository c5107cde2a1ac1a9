# vco: oscillator gain under the loop budget's floor at ss_hot

## Seen

The osc bench printed kv_over_f_per_v of 0.694 /V at ss_hot, wire 1 (`signoff sim
signoff/komring.toml osc --corner ss_hot --at wire=1 -j 1` on the bench before its nr line was
held, schematic, 9.0 CPU-minutes), against the floor of 0.7 /V
(about 2.8 GHz/V at 4 GHz) that the loop budget sets so that the trim's 160-cycle windows give a
count difference of at least 20 at N = 16.

## Cause

The bench is not the cause. It takes the band whose centre over the control window is nearest
4 GHz and reads Kv/f over 20 mV at mid. With its rings on one shared nr line it read every band
5 to 9% fast (failure note on the shared nr line), which put mid of the chosen band below 4 GHz
and flattered the figure. With nr held the bench reads 0.674 /V, and Kv at the lock estimate over
4 GHz is under 0.7 /V either way.

| ss_hot, wire 1, schematic | shared nr | nr held |
|---|---|---|
| lock_band | 5 | 6 |
| frequency at mid of that band (GHz) | 3.865 | 3.946 |
| kv_over_f_per_v | 0.694 | 0.674 |
| kv_lock_ghz_per_v | 2.685 | 2.664 |
| Kv at the lock estimate over 4 GHz (/V) | 0.671 | 0.666 |

Nor does the band choice help. In the model bench's band table at ss_hot (wire 1, schematic),
the bands that reach 4 GHz inside the control window give Kv/f at 4 GHz of 0.677 (band 5), 0.665
(band 6, which the logic picks at N = 16), 0.638 (band 7) and 0.590 (band 8).

Kv/f is the tuning leg's slope over the foot current times the ring's exponent d(ln f)/d(ln I).
From the model bench's runs at the three corners (wire 1, leg table and held-foot rings), at the
foot level of a 4 GHz ring (0.425 V) and the lock voltage:

| at 4 GHz, band picked at N = 16 | tt | ss_hot | ff_cold |
|---|---|---|---|
| foot current (mA) | 2.287 | 1.893 | 2.625 |
| tuning leg slope (mA/V) | 2.171 | 1.761 | 2.787 |
| slope over current (/V) | 0.949 | 0.930 | 1.062 |
| ring exponent d(ln f)/d(ln I) | 0.776 | 0.720 | 0.818 |
| Kv/f (/V) | 0.732 | 0.665 | 0.862 |

The tuning leg loses 19% of its slope at ss_hot (its degeneration resistor is 20% larger), but the
ring needs 17% less current there, so the leg's share falls by only 2%. Most of the loss is the
ring's own exponent, 7% under tt at slow, hot and 0.665 V.

## Fix

Open, because a circuit change is not made in this round. We measured a smaller degeneration
resistor on copies of the netlists, Rt at 340 and 355 Ohm in place of 386 Ohm (times rscale), with
the osc bench and nr held (`signoff sim signoff/komring.toml osc --corner CORNER --at wire=1 -j 1`,
run in each copy, 7.0 to 8.0 CPU-minutes at ss_hot).

| ss_hot, wire 1, nr held | Rt 386 Ohm | Rt 355 Ohm | Rt 340 Ohm |
|---|---|---|---|
| kv_over_f_per_v | 0.674 | 0.717 | 0.740 |
| kv_lock_ghz_per_v | 2.664 | 2.859 | 2.981 |
| Kv at the lock estimate over 4 GHz (/V) | 0.666 | 0.715 | 0.745 |
| slope_ratio_min, slope_ratio_max | 1.002, 1.010 | 1.006, 1.008 | 1.007, 1.011 |
| fmin_ghz, fmax_ghz | 2.482, 5.618 | 2.506, 5.681 | 2.519, 5.715 |
| overlap_pct | 8.22 | 8.98 | 9.38 |
| lock_band, lock_vctrl_estimate_v | 6, 0.351 | 6, 0.333 | 6, 0.324 |

Kv grows as about Rt to the power -0.9, and 355 Ohm puts ss_hot at 0.715 /V. The same cut raises
Kv at tt by as much (kv_lock_ghz_per_v from 2.928 to 3.149 and kv_over_f_per_v from 0.733 to 0.781
at tt, wire 1, 8.6 CPU-minutes, ff_cold not run), so the trim picks codes about 7% lower, and the DAC
step already limits the trim (failure note on the trim's resolution). In the model, with every
band's slope scaled by 1.077 about mid on the wire 1 fits and the reference trim's bands, the trim
gain error moves from 15.6, 16.2 and 8.7% to 13.1, 22.3 and -10.2% at tt, ss_hot and ff_cold. The
cut should therefore go with Iu about 7% lower, so that the codes stay where they are, and that
was not run.
