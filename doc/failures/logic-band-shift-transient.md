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

## Attempt 3

We gave the lock detector a phase window. A circuit beside the detector takes up xor dn, which is
exactly the edge error wide whatever the reset overlap, and sets a latch (phase_wide) when that
pulse outlasts a delay. The logic captures the latch on the falling edge of ref and reads the
captured bit directly, and the same bit clears the latch through phase_clear. Lock is asserted
while the counts agree and no wide pulse has been seen for quiet_cycles (64) cycles. A wide pulse
drops lock on the next rising edge and sets loss_of_lock, and only a count move of 2 restarts the
search. The plant drives phase_wide from the model's edge error through an ideal window of
62.5 ps. The attempt also found that the plant's cycle times (k times the period) differed from the
model's reference times (k / f_ref) in the last bit for about 40% of k, which judged some edges
against the lock flag of the cycle before. That fix went into the tree on its own.

A sketch of the window on the kit (a deck on the copy, not in the tree, 12 inverters of one fin with the
usual 0.15 fF of wire on each node, behind the PFD cell with its pump loads) trips at:

| corner | chain delay (ps) | trip, fb lagging (ps) | trip, fb leading (ps) |
|---|---|---|---|
| ff_cold | 42.6 | 45 to 50 | 45 to 50 |
| tt | 56.6 | 60 to 65 | 60 to 65 |
| ss_hot | 77.7 | 80 to 85 | 85 to 90 |

Band shift runs at N = 16 (`python3 -m komring.logic --band-shifts`), with edges of 100 ps or more
under lock counted over the whole run:

| shift of every band | tt peak (ps) | tt edges | tt lock drop after | ff_cold peak (ps) | ff_cold edges | ff_cold lock drop after |
|---|---|---|---|---|---|---|
| 2% step | 490.7 | 0 | 8 ns | 373.4 | 0 | 8 ns |
| 1% step | 246.9 | 0 | 12 ns | 187.1 | 0 | 12 ns |
| 0.5% step | 123.8 | 0 | 24 ns | 93.1 | 0 | 24 ns |
| 0.4% step | 99.1 | 0 | 28 ns | 74.2 | 0 | 36 ns |
| 0.25% step | 62.0 | 0 | none | 45.8 | 0 | none |
| 2% over 0.1 us | 441.1 | 0 | 36 ns | 307.3 | 0 | 36 ns |
| 2% over 1 us | 87.8 | 0 | 208 ns | 43.5 | 0 | none |
| 2% over 10 us | 8.8 | 0 | none | 3.0 | 0 | none |

These ran with a window of 70 ps. Rerun at tt with the plant's 62.5 ps, every edge count stayed 0
and lock dropped 4 to 36 ns sooner (20, 24, 32 and 172 ns for the 0.5% and 0.4% steps and the
0.1 us and 1 us ramps). The ff_cold fit is a later model bench fit at ff_cold, wire 1
(band 4, code 6), not the one of attempt 2. With its own corner's window of 47.5 ps every count
stayed 0 as well. No run restarted the search, and every run ended
with lock asserted on its own band and code. In the logic bench's band_shift case lock dropped
12 ns after the step, returned 0.56 us after it, and no edge of 100 ps or more was seen under
lock.

The attempt was made on a copy and not adopted. It meets the row on the model plant with an
ideal window only. The window is a sketch, not a cell of the PLL, and was not run with mismatch,
at wire 2 or inside the loop deck. Its trip at ss_hot (80 to 90 ps) leaves 10 to 15 ps under
100 ps before any mismatch. The flow was not run with the new port and register, and the fault of
the Gray capture was not rerun. Adopting it needs the window as a cell with its own bench at
every corner and 30 seeds, its ports in circuits/komring.sp, the flow and the logic's faults.
