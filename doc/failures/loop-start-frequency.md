# loop: the start's frequency error (study on a copy)

The loop bench starts the closed loop from the lock voltage of its open-loop search with the
reference 10 ps late. At ss_hot, wire 2, the closed-loop ring ran about 200 ppm fast of what the
search measured, and the edge error crept from -10 to -3 ps over the 48 cycles. We changed the
start on a copy of the project and ran the loop bench at three settings. The change was not
adopted, because the start frequency error still misses 20 ppm at two of them and one more round
of runs is needed. Everything below refers to that copy.

## Change

The loop bench starts the closed loop from the lock voltage of its open-loop search, 10 ps late.
We changed three things on the copy:

- benches/loop.sp holds nr at its settled level (nr_start) by an ideal switch on the same control
  as vctrl and vc1, and all three open together at hold_release. The deck now writes v(xdut.nr).
- The lock search (open_loop in komring/loop.py) runs its ring with nr held by a source at the
  same nr_start, so the search and the closed loop start the ring from the same nr.
- The lock search drives the ring's en through 1 kOhm with no wire load, as the loop deck drives
  vco_en (oscillator_deck option loop_enable). The band search, the trim and the osc bench are
  unchanged.

We added the third change after the first round showed that holding nr
did not remove the ss_hot start error (below). The ring kicks en through the first stage's wide
gate (Nn1e, 3280 fins), and behind 1 kOhm that kick moves the ring by about 300 ppm at ss_hot,
wire 2. The search drove en through 100 Ohm, so it measured a slower ring than the loop runs.

## Start error and settling

The bench prints three new figures:

| figure | meaning |
|---|---|
| start_freq_error_ppm | output frequency over the first five divided periods (one 20 ns ripple period) of a second short run of the lock deck, against 4.0 GHz |
| settling_cycles | reference edges before the five-cycle mean of the edge error stays within 1 ps of the read window's mean |
| nr_move_uv | change of nr over the first ripple period of the lock run |

The short run (loop_free) is the lock deck with no reference edge, the holds released exactly as
in the lock run (first_fb - 0.1 ns) and the pump turned off at the release. It runs to one ripple
period after the first divided edge and costs about 3 CPU-minutes. Because its window is exactly
one ripple period, the ripple's phase swing cancels, and with the pump off the loop's correction of
the 10 ps step does not enter.

We first used the option without simulation, a fit of the model's frequency offset to the first
five edge errors of the lock run, with the ring's ripple swing fitted alongside as sine and cosine.
On synthetic runs it recovers a known offset exactly, but it cannot tell a start frequency error
from an error in the model's static phase offset or loop gain, because both give the same ramp
over five cycles. A 10% error in Kv moved a true 20 ppm to -17 and -3 ppm. In the first round the
model's static offset sat 2.2 ps (tt) and 2.8 ps (ff_cold) from the transistor window's mean, and
the fit read -55 and -106 ppm there. We dropped the fit and took the short run.

The settling count uses a running mean over one ripple period because the ripple alone swings the
edge error by up to 6 ps peak to peak at tt.

Tests (tests/test_measure.py, tests/test_bench.py):

- divided_frequency reads 4.0008 GHz (200 ppm fast) from a divide-by-16 clock, and half that with a
  division of 8; it reads only the first five periods; it raises on missing, short, non-increasing,
  NaN input and on a zero division or count.
- settling_cycles reads 4 and 8 cycles for tails of 2 and 4 cycles' time constant under a 2.5 ps
  ripple swing, for either sign of the tail; 0 for a settled run; every running mean when the
  mean passed is wrong; it raises on garbled input and a band of zero or less.
- free_start releases the holds and stops the pump at first_fb - 0.1 ns, and runs past one ripple
  period, read from a synthetic 200 ppm clock to within 0.5 ppm.
- The loop deck's three start switches share one control, and the lock search asks for nr held
  and en driven as in the loop deck.

`python3 -m pytest tests -q` passes on the copy (394 passed, 2 expected failures, at commit 17ed916).

## Figures

Round 1 is commit 2d27c38 (nr held in loop and search, start error by the model fit). Round 2
is commit 17ed916 (en driven as in the loop deck, start error by the pump-off run). The tree's figures
are those of the CI run of commit b3751a5. No loop circuit or bench file changed between b3751a5
and the copy's base, b5a0e79. The CI gives the mean edge error
per setting only at ss_hot wire 2 (-7.0 ps), and the other two as part of -7.0 to +5.7 ps.

ss_hot, wire 2:

| figure | tree (b3751a5) | round 1 | round 2 |
|---|---|---|---|
| vlock (mV) | - | 303.155 | 302.671 |
| residual_freq_error (ppm) | within 10.6 | -0.19 | -0.42 |
| start_freq_error (ppm) | - | 199.4 (model fit) | -102.3 |
| settling_cycles | - | 45 | 10 |
| mean_edge_error (ps) | -7.0 | -6.52 | 0.11 |
| drift (ps) | - | 1.49 | -0.60 |
| lock_error (ps) | 8.906 | 8.31 | 1.34 |
| static_phase_error (ps) | 29.03 | 28.48 | 21.86 |
| reference_spur (dBc) | -75.28 | -75.49 | -70.20 |
| supply_jitter (ps) | 0.1455 | 0.1424 | 0.1468 |
| model_error (%) | 4.14 | 3.89 | 2.95 |
| CPU-minutes | 47.7 to 51.7 | 38.0 | 44.0 |

tt, wire 1:

| figure | tree (b3751a5) | round 1 | round 2 |
|---|---|---|---|
| vlock (mV) | - | 381.966 | 381.842 |
| residual_freq_error (ppm) | within 10.6 | -0.04 | -0.22 |
| start_freq_error (ppm) | - | -55.0 (model fit) | -90.6 |
| settling_cycles | - | 12 | 10 |
| mean_edge_error (ps) | -7.0 to +5.7 | 4.26 | 5.62 |
| lock_error (ps) | 6.566 | 6.77 | 8.46 |
| static_phase_error (ps) | 16.6 | 16.80 | 18.15 |
| reference_spur (dBc) | -62.44 | -62.41 | -61.96 |
| supply_jitter (ps) | 0.4416 | 0.4394 | 0.4361 |
| CPU-minutes | 47.7 to 51.7 | 40.0 | 45.6 |

ff_cold, wire 1:

| figure | tree (b3751a5) | round 1 | round 2 |
|---|---|---|---|
| vlock (mV) | - | 343.484 | 343.463 |
| residual_freq_error (ppm) | within 10.6 | -1.67 | -2.81 |
| start_freq_error (ppm) | - | -105.9 (model fit) | -24.0 |
| settling_cycles | - | 10 | 9 |
| mean_edge_error (ps) | -7.0 to +5.7 | 5.87 | 6.06 |
| lock_error (ps) | 9.786 | 10.07 | 10.28 |
| static_phase_error (ps) | 17.79 | 17.88 | 18.07 |
| reference_spur (dBc) | -58.87 | -58.87 | -58.80 |
| supply_jitter (ps) | 0.7038 | 0.7003 | 0.6988 |
| CPU-minutes | 47.7 to 51.7 | 40.8 | 48.3 |

The round 2 CPU includes the pump-off run (3.4 to 3.6 CPU-minutes). The two rounds ran on a
shared host, so their CPU-minutes compare with each other better than with the CI's.

In round 2 the ss_hot edge error moves from -10 ps to about 0 within 12 cycles and no longer
creeps over the window: the window's mean goes from -6.5 to +0.1 ps and static_phase_error from
29.0 to 21.9 ps. Every setting settles within 10 cycles. nr moves by less than 0.14 uV over the
first ripple period at every setting.

start_freq_error_ppm misses 20 ppm at ss_hot (-102) and tt (-91). The cause is the ring's own
settling after its enable, not the loop. We reran the round 2 ss_hot pump-off deck twice by hand:

| deck | start_freq_error (ppm) |
|---|---|
| pump-off run, holds released (the bench) | -102.3 |
| vctrl and vc1 held, nr released | -119.5 |
| every hold kept closed | -112.3 |

With every hold closed, the same run reads the ring at +0.2 ppm over 4 to 24 ns, where the lock
search reads it (-0.4 ppm), but -67, -91, -101, -105 and -107 ppm over the ripple periods that
start at 5, 6, 7, 8 and 8.8 ns. The ring is still slowing 4 ns after its enable at 1.5 ns, so the
search's window (4 to 24 ns) is not the closed loop's first ripple period (about 8.8 to 28.8 ns).
Before the en change the two decks also differed by en's drive: over 4 to 8 ns the loop deck's
held ring read 758 ppm and the search's 190 ppm, and with en through 1 kOhm in the search deck
757 ppm. Band bits through 1 kOhm moved the search by 0.3 ppm only.

The next step is to measure the search over the closed loop's own first ripple period (from
first_fb, about 8.6 to 8.8 ns), so that the search and the pump-off run read the same window.
That change needs the first divided edge before the search, or a search window from a fixed 9 ns,
and one more round of bench runs, which did not fit in this session.

## Round 3: the search over the closed loop's first ripple period

On the same copy the lock search now reads the ring from 8.7 ns, near the first divided edge of
the closed loop (8.6 to 8.8 ns), over one ripple period, in place of 4 to 24 ns. Nothing else
changed. The loop bench ran at the same three settings (`python3 -m komring.bench loop`, schematic,
one thread each, nothing else on the host).

| figure | ss_hot, wire 2 | tt, wire 1 | ff_cold, wire 1 |
|---|---|---|---|
| start_freq_error (ppm), round 2 | -102.3 | -90.6 | -24.0 |
| start_freq_error (ppm), round 3 | 4.5 | -35.3 | -15.9 |
| settling_cycles | 12 | 11 | 10 |
| mean_edge_error (ps) | -2.13 | 4.79 | 6.00 |
| lock_error (ps) | 2.92 | 7.42 | 10.22 |
| static_phase_error (ps) | 24.10 | 17.33 | 18.01 |
| residual_freq_error (ppm) | -0.06 | -0.33 | -0.45 |
| CPU-minutes | 37.5 | 39.5 | 42.4 |

Reading the search in the closed loop's own window brings ss_hot and ff_cold within 20 ppm, but
tt still reads -35 ppm, and ss_hot and tt now settle in 12 and 11 cycles against 10. The
remaining tt error is not explained yet. The search and the pump-off run read the same ripple
period but not the same edges (the search counts the output over the window, the pump-off run five
divided periods from the first divided edge), and the ring is still slowing at 9 ns. The next step
is to read both runs on the same edges, or to hold the ring's enable long enough before the
dividers' release that it has settled. Not run: wire 1 at ss_hot, wire 2 at tt and ff_cold, and
signoff itself.
