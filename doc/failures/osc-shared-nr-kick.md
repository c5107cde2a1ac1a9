# osc: band grid read high on a shared nr line

## Seen

The osc bench ran its 32 band-end rings on one bias and one nr line. At tt, wire 1, the band ends
of that grid lay 5.5 to 9.1% above the model bench's band table (DC leg currents, which agree with
a lone free-running ring within 0.1 to 0.4%). The bench printed fmin 2.53 and fmax 6.40 GHz at tt,
where the model puts 2.34 and 5.96 GHz.

## Cause

The grid starts with nr set to the bias's own operating point while every other node is at zero.
As the supplies ramp and the rings start, the foot and the stack middles of every leg rise, and
the charge that this moves off the legs' gates lands on the nr filter capacitor. The 4 MOhm filter
resistor holds that kick for far longer than the 12.5 ns run, and the kick grows with the number
of rings on the line. v(nr) itself was not recorded, so the kick is known from the frequencies. The chip has one ring on its bias, and a single ring on its own bias sees
little of it: band 4 at mid read 3.6194 GHz with its own bias and 3.6121 GHz with nr held, 0.2%
apart (the osc grid's deck with one ring, komring.bench.grid_frequencies at tt, wire 1, 0.36
CPU-minutes for both).

## Fix

The osc grids (bands, detail and the divider check) now hold nr with a source at the bias's own
operating point, as the model bench's rings already did, so every ring sees the DC level that the
bias gives once its filter has settled. The loop bench's grids keep their bias, because they run
one or two rings.

Band ends of the osc grid, osc bench (`signoff sim signoff/komring.toml osc --corner tt --at
wire=1 -j 1`, schematic), against the model bench's table from the same netlists:

| band end at tt, wire 1 | shared nr | nr held | model table |
|---|---|---|---|
| band 0 at 0.20 V (GHz) | 2.529 | 2.327 | 2.335 |
| band 4 at 0.20 V (GHz) | 3.464 | 3.178 | 3.185 |
| band 15 at 0.50 V (GHz) | 6.398 | 5.951 | 5.960 |

With nr held the grid reads 0.14 to 0.33% under the model's table at every band end at tt, 0.37 to
1.05% under it at ss_hot and 0.11 to 0.28% under it at ff_cold, where the shared line read 5.5 to
9.1% over it at tt. The bench's figures moved as below (wire 1, schematic).

| figure | tt shared | tt held | ss_hot shared | ss_hot held | ff_cold held |
|---|---|---|---|---|---|
| fmin_ghz | 2.529 | 2.327 | 2.611 | 2.482 | 2.447 |
| fmax_ghz | 6.398 | 5.951 | 5.885 | 5.618 | 6.814 |
| overlap_pct | 8.85 | 10.22 | 7.41 | 8.22 | 11.67 |
| band_span_steps_min | 4.00 | 4.52 | 3.77 | 4.10 | 4.84 |
| lock_band | 4 | 6 | 5 | 6 | 4 |
| kv_over_f_per_v | 0.802 | 0.733 | 0.694 | 0.674 | 0.865 |
| kv_lock_ghz_per_v | 3.011 | 2.928 | 2.685 | 2.664 | 3.447 |
| supply_sensitivity | 0.048 | 0.048 | 0.008 | 0.008 | 0.079 |
| missing_edges | 0 | 0 | 0 | 0 | 0 |
| CPU minutes | 9.8 | 8.3 | 9.0 | 6.9 | 9.6 |

The shared columns are the same command on the bench as it stood before the change, and their
fmin, fmax and overlap repeat the CI run of commit 7c1ce56 at tt and ss_hot. That CI run read fmin 2.789, fmax 7.586 GHz
and an overlap of 9.52% at ff_cold, wire 1, on the shared line. range_low, range_high and
band_overlap stay met at the three corners. Wire 2 was not run with nr held.
