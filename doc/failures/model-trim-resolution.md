# model: trimmed loop gain misses by up to 21% with a count off at each end

## Seen

The model bench at tt (`signoff sim ... model --corner tt`, schematic, wire 1 and 2) prints a trim gain error of 20.8%, against a trim budget of 12%. The worst case is N = 12 in band 1, where the two trim counts differ by 31 and the exact counts give code 4 with an error of 1.5%. With the hold_lo count one low and the hold_hi count one high the trim picks code 5, which is 25% more current. At N = 16 the counts differ by only 21, and the same count errors move the code from 7 to 8 (20.6%). The RTL itself picked code 9 at N = 18 where exact counts give 8, a gain error of 12.3%.

## Cause

A trim window of 160 reference cycles leaves 16 to 31 counts between the hold taps, so one count at each end is 6 to 12% of the difference. The trimmed code is 4 to 9, where one DAC step is 11 to 25% of the current, and rounding adds half of that.

## Fix

Still open. A longer trim window halves the count error (320 cycles cost 1.3 us more, which the 5 us lock time can't take beside today's 4.2 us), and a lower Iu that moves the codes up to 6 to 10 at every N halves the DAC step. Both bandwidth rows pass at tt (7.3 to 8.6 MHz).

## Attempt 2

The figure counted each trim count one below its floor as possible. A window of whole reference
periods holds either the floor or the ceiling of the exact count of fb edges, so the model bench
now takes each count at those two values only (komring/model_bench.py, COUNT_ERRORS). The
difference dC can still be off by up to two counts. On the fits of the runs in the model notes
(wire 1, schematic) and the bands and codes that the logic picked around each fit
(`python3 -m komring.logic` cases lock_n12 to lock_n20), trim_gain_error_pct moves as below.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| worst, count one off either way (%) | 21.0 | 20.8 | 19.6 |
| worst, floor or ceiling (%) | 15.6 | 16.2 | 11.8 |
| worst N, floor or ceiling | 14 | 14 | 20 |
| codes picked by the logic, N = 12 to 20 | 4, 5, 6, 9, 9 | 5, 6, 8, 10, 13 | 3, 4, 5, 6, 7 |
| error of the codes the logic picked (%) | -4.6 to 12.1 | 3.3 to 13.6 | -3.9 to -0.3 |

We then split what is left, on the same fits and bands, by changing one part of the trim at a time
in the model (worst over N = 12 to 20, counts at floor or ceiling unless said otherwise).

| trim | tt | ss_hot | ff_cold |
|---|---|---|---|
| as built | 15.6 | 16.2 | 11.8 |
| exact counts | 8.2 | 13.6 | -3.9 |
| 320-cycle windows | 15.6 | 16.2 | 11.8 |
| both edges of fb counted | 15.6 | 16.2 | 11.8 |
| code chosen with the tt fit's per-code pump gain | -12.8 | 13.6 | -13.8 |
| both edges and the tt per-code gain | 8.2 | 13.6 | -3.9 |

Finer counts alone do not help at N = 14 at tt and ss_hot, where the ideal code + 1 (6.38 and 7.38)
sits close enough to a rounding boundary that a count off by one at either end still tips it, and
they can't reach 12% at ss_hot, because even exact counts leave 13.6% at N = 12.
There band 0 wants code + 1 of 5.84 by the secant, so the trim picks code 5, and the pump gives
that code 9.9% more current than (code + 1) Iu, with iu the least-squares unit of the 16 codes at
mid. The pump's current is not proportional to code + 1. Each added code gives 1.08 Iu at the
bottom and 0.86 Iu at the top at tt, 1.15 and 0.76 Iu at ss_hot, and 1.04 and 0.93 Iu at ff_cold,
so codes 3 to 7 carry 3 to 14% more than (code + 1) Iu, most at ss_hot. The trim can't see this.
Taking the tt per-code gain into the logic corrects part of it, but the bow moves with the corner,
so the ff_cold codes at N = 18 and 20 then land one step low.

The cause is now the DAC step at code + 1 of 5 to 7 together with the pump's bow at hot. Counting
both edges of fb with the tt per-code gain in the code choice would bring tt and ff_cold to 8.2%
and 3.9% but leaves ss_hot at 13.6%, and it changes komring_fbcount, which the logic's fault patch
edits, so the RTL is unchanged in this round. Meeting 12% at ss_hot needs the circuit: a pump
whose added current per code stays within a few percent over the codes at 125 C, or a finer DAC.
A lower Iu helps little, because code + 1 spreads from 4.3 to 12.8 over N and corner (ff_cold at
N = 12 to ss_hot at N = 20), and code 13 at ss_hot and N = 20 leaves room for only about 12% less.
