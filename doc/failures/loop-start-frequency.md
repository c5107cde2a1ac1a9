# loop: the start's frequency error (study)

The loop bench starts the closed loop from the lock voltage of its open-loop search with the
reference 10 ps late. At ss_hot, wire 2, the closed-loop ring ran about 200 ppm fast of what the
search measured, and the edge error crept from -10 to -3 ps over the 48 cycles. We changed the
start on a copy of the project and ran the loop bench at three settings. That copy was not kept,
and rounds 1 to 3 below refer to it. Round 4 rebuilds the change on the branch loop-start, which is
not merged, because the edge error still settles in more than 10 cycles.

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

## Round 4: release at a ripple zero crossing

We rebuilt rounds 1 to 3 on the branch loop-start and changed the start once more:

- The lock run's holds on vctrl, vc1 and nr open together at the zero crossing of the 50 MHz
  ripple nearest the first divided edge. That edge falls at 8.6 to 8.8 ns, so the holds open at
  10 ns. The bench prints the ripple on vddr at the release (release_ripple_mv).
- The pump-off run keeps vctrl and vc1 at vlock for the whole run (a second pair of switches on
  the deck's free_hold), lets nr go at the release and turns the pump off there. It reads the ring's
  own start frequency over five divided periods from the first divided edge.
- The search window starts at the first divided edge of a coarse-step run at the trim's guess. That
  edge fell 37 ps after to 227 ps before the fine-step edge at the lock voltage, because the ring's
  phase at the dividers' release differs by up to one ring period.

Each run below is the loop bench on the schematic (`python3 -m komring.bench loop`), one thread
per ngspice run, three runs at a time on a host that also ran other benches' jobs. Run A is commit
1a52caf and run B is commit c11f845.

### Run A

| figure | tt, wire 1 | ss_hot, wire 2 | ff_cold, wire 1 |
|---|---|---|---|
| start_freq_error (ppm) | -5.28 | -6.45 | -4.25 |
| settling_cycles | 13 | 13 | 11 |
| release_ripple (mV) | 0 | 0 | 0 |
| nr_move (uV) | 1.86 | 1.08 | 1.73 |
| mean_edge_error (ps) | 4.59 | -2.29 | 5.92 |
| lock_error (ps) | 7.16 | 3.15 | 10.06 |
| static_phase_error (ps) | 17.13 | 24.26 | 17.93 |
| reference_spur (dBc) | -62.15 | -72.81 | -58.80 |
| supply_jitter (ps) | 0.443 | 0.141 | 0.700 |
| power (mW) | 2.03 | 1.62 | 2.49 |
| model_error (%) | 35.4 | 24.3 | 47.2 |
| residual_freq_error (ppm) | -0.33 | -0.06 | -0.45 |
| CPU-minutes | 40.4 | 38.9 | 44.0 |

The start frequency error is within 20 ppm at all three settings, but model_error misses 20% at
all three. In run A the model comparison's open-loop run still started its ring as the oscillator
grid does (nr from the bias with its supply-ramp kick, en through 100 Ohm, read from 4 ns), while
the step run now holds nr at nr_start. It read 4.00904, 4.00393 and 4.01543 GHz. Commit ead27be runs
it as the search does, over the step run's first ripple period. We reran only the model comparison
of run A with that commit (first-edge run, net charge, open-loop run and step run, from run A's
band, code, vlock and slope) and read model_error 3.59% (tt), 1.38% (ss_hot) and 4.80% (ff_cold),
at 6.1, 5.6 and 6.4 CPU-minutes.

The edge error settles in 13, 13 and 11 cycles. The first reference edge falls before the release,
so its pump pulse goes into the held filter. In the lock run vctrl stays within 2 uV of vlock from
8.55 to 9.9 ns. The loop's correction therefore starts one reference cycle late, and settling takes
one or two cycles more than in round 3 (11, 12 and 10 cycles).

### Run B

Run B moves the dividers' reset from 8 ns to later, so that the first divided edge falls at least
0.1 ns after the release at 10 ns. The divider counts whole ring periods from its reset, so the move
adds one ring period of margin. The bench prints the reset (divider_reset_ns) and the release
(hold_release_ns). The model comparison's step run takes the same reset.

| figure | tt, wire 1 | ss_hot, wire 2 | ff_cold, wire 1 |
|---|---|---|---|
| divider_reset (ns) | 9.698 | 9.765 | 9.787 |
| start_freq_error (ppm) | -5.80 | -6.42 | -11.70 |
| settling_cycles | 12 | 12 | 10 |
| release_ripple (mV) | 0 | 0 | 0 |
| nr_move (uV) | 0.053 | -0.044 | 0.138 |
| mean_edge_error (ps) | 4.68 | -2.26 | 6.11 |
| lock_error (ps) | 7.57 | 3.14 | 10.92 |
| static_phase_error (ps) | 17.22 | 24.23 | 18.12 |
| reference_spur (dBc) | -64.43 | -76.89 | -61.23 |
| supply_jitter (ps) | 0.447 | 0.140 | 0.715 |
| power (mW) | 2.04 | 1.62 | 2.49 |
| model_error (%) | 3.44 | 1.68 | 4.90 |
| residual_freq_error (ppm) | 1.46 | -0.23 | -1.77 |
| CPU-minutes | 43.6 | 43.1 | 43.8 |

Moving the reset takes one cycle off the settling at every setting. ff_cold now settles in 10
cycles, but tt and ss_hot take 12, so the 10-cycle target is still missed at two corners. Every
other row the loop bench prints is met, and the start frequency error stays within 20 ppm. nr_move
is now read over a ripple period that starts after the release, so it no longer holds the move
from the held level to the released node (1.1 to 1.9 uV in run A).

The remaining settling time is the loop's own response to the start. The five-cycle mean of the
edge error starts 10.2 ps (tt) and 6.5 ps (ss_hot) from the window's mean, because the run starts
10 ps late and the window's mean carries the static offset, and it falls by about a factor e in 5
(tt) and 6 (ss_hot) reference cycles. Reaching 1 ps from there takes about 12 cycles at both.
Meeting 10 cycles needs a faster loop or a start nearer the settled edge error, and neither was
tried.

B's lock runs took 16 to 28% more CPU than A's, although they are only about 1% longer. The host
ran other benches' jobs at the same time, and we did not measure how much. Run A cost 0.9 to 1.6
CPU-minutes more than round 3 at the same settings.

`python3 -m pytest tests -q` passes at commit c11f845 (447 passed, 2 expected failures). Not run:
wire 1 at ss_hot, wire 2 at tt and ff_cold, signoff, the long run of the loop deck's defaults
(whose deck now holds nr as well) and the lock-transient plot.
