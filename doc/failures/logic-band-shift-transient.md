# logic: edge error over 100 ps under lock after a 2% band step

## Seen

In the cocotb case band_shift (hand-written tt fit, N = 16, band 10, code 6) every band was made
2% faster at once, 1 us after lock. The loop absorbed the step without a cycle slip. Lock stayed
asserted, and 61 reference edges in the following microsecond had an edge error of 100 ps or more,
with a peak of 435 ps (python3 -m komring.logic, model). With the fitted tt case (band 6, code 7)
it was 60 edges and 440 ps.

## Cause

The step moves the lock point by about 25 mV, which the loop tracks in a few hundred ns. No count
moves, so neither a loss of lock nor a band move follows. A detector on the reference clock that
counts edges cannot resolve a phase error of 100 ps.

## Fix

Still open. The case checks that lock is held, or lost and regained, and that the edge error is
below 100 ps under lock from 1 us after the step on. The edges over 100 ps inside that microsecond
are printed, not failed. A step this fast has no physical cause that we know of. Under a
frequency ramp the error of this loop grows with the ramp's rate, so a drift at the rate of
temperature should leave far less (not simulated). Meeting the design review's expectation
literally would need a phase window on the detector's up and down pulses, which is analog.

## Attempt 2

We looked for anything in the reference domain that changes during the step. In lock the fb edge
sits within tens of ps of the rising edge of ref, and the Gray count is captured on the falling
edge, 2 ns away. An edge error of 440 ps leaves every capture, every count and so the lock
detector's difference exactly as in a quiet lock, so no logic on ref that counts fb can tell the
two apart. A capture of fb on the rising edge of ref would give the sign of the error (a bang-bang
detector), but a static error of 10 ps gives the same constant sign as 440 ps. A detector with a
100 ps threshold needs a delay of about 100 ps against ref or a window on the pump's up and down
pulses, which is analog and not in this round.

We then measured which disturbances stay below 100 ps, with the cocotb bench's own bring-up and
the model as the plant (`python3 -m komring.logic --band-shifts`, N = 16, 1 us of lock before the
shift, read until 1 us after its end). It ran with the tt fit kept as a test case (band 6, code 6,
2.2 CPU-minutes) and with the ff_cold fit of the model bench's wire 1 run (`--fit`, band 4, code
5, 2.1 CPU-minutes). No run lost lock.

| shift of every band | tt peak (ps) | tt edges over 100 ps in lock | ff_cold peak (ps) | ff_cold edges |
|---|---|---|---|---|
| 2% step | 490.7 | 65 | 414.9 | 41 |
| 1% step | 246.9 | 45 | 208.1 | 29 |
| 0.5% step | 123.8 | 20 | 103.5 | 6 |
| 0.4% step | 99.1 | 0 | 82.5 | 0 |
| 0.25% step | 62.0 | 0 | 51.0 | 0 |
| 2% over 0.1 us | 441.1 | 70 | 349.3 | 47 |
| 2% over 1 us | 87.8 | 0 | 49.9 | 0 |
| 2% over 10 us | 8.8 | 0 | 3.4 | 0 |

The peak grows in proportion to the step, and a step of up to 0.4%, or a 2% shift spread over
1 us or more, stays below 100 ps. A supply step is the fastest physical cause we know of. With the
supply sensitivity of the fits (0.048 at tt, 0.008 at ss_hot, 0.077 at ff_cold), a step of 35 mV
(5% of vdd) moves the bands by 0.24%, 0.04% and 0.39%, under the 0.4% that stays below 100 ps.
The logic bench's own band_shift case, rerun on the current tree, gives the tt row above (code 6).
The 440 ps under Seen came from an earlier run, in which the trim picked code 7.

The cause stays as found. The count-based detector can't see an edge error below about 2 ns. The
logic is unchanged, and the case still prints its transient edges as a listed miss.
