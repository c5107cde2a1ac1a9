# model: trimmed loop gain misses by up to 21% with a count off at each end

## Seen

The model bench at tt (`signoff sim ... model --corner tt`, schematic, wire 1 and 2) prints a trim gain error of 20.8%, against a trim budget of 12%. The worst case is N = 12 in band 1, where the two trim counts differ by 31 and the exact counts give code 4 with an error of 1.5%. With the hold_lo count one low and the hold_hi count one high the trim picks code 5, which is 25% more current. At N = 16 the counts differ by only 21, and the same count errors move the code from 7 to 8 (20.6%). The RTL itself picked code 9 at N = 18 where exact counts give 8, a gain error of 12.3%.

## Cause

A trim window of 160 reference cycles leaves 16 to 31 counts between the hold taps, so one count at each end is 6 to 12% of the difference. The trimmed code is 4 to 9, where one DAC step is 11 to 25% of the current, and rounding adds half of that.

## Fix

Still open. A longer trim window halves the count error (320 cycles cost 1.3 us more, which the 5 us lock time can't take beside today's 4.2 us), and a lower Iu that moves the codes up to 6 to 10 at every N halves the DAC step. Both bandwidth rows pass at tt (7.3 to 8.6 MHz).
