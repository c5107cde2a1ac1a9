# noise: the bench over its CPU budget

The noise bench estimates random jitter from kick sensitivities and device noise. At ss_hot, wire 1
it must fit in the 10 CPU-minutes of a bench other than loop and osc, and the estimate may move by
at most 0.06 ps (5%). We ran the unchanged bench (a0) and three single changes (a1 to a3), each in its own copy of the
project at commit 800f3b4 with `signoff sim signoff/komring.toml noise --corner ss_hot --at wire=1 -j 1`, two
at a time.

## Seen

- The machine was shared. Other signoff runs (osc, loop and model benches) kept the load at 12 to 14
  on 8 cores, and the same kick deck took 9.73 CPU-minutes in a0 and 10.17 in a3. The baseline took
  15.97 CPU-minutes here against 15.0 and 15.2 in the CI run of commit 34f57b8, and it read the same
  1.2366 ps.
- Of the fit's 5.47 CPU-minutes, the free rings (0.80), the divider (0.71) and the bias start (1.07)
  give only the supply sensitivity, the divider delay and the bias settling. komring/noise.py reads
  none of them. It uses the band table (legs and held-foot rings), the holds and pump currents, the
  overlap (detector run) and the filter.
- The rail capacitor's recovery is short against the kick spacing. In a0's own kick record the shift
  per charge reaches 99% of its 4 ns value within 1.5 ns for both kinds. Read again at 0.56 of the
  window (about 2.8 ns, where a 3.5 ns spacing reads), a0's kicks give the same ring3 ISF within
  0.03%, a foot ISF 0.7% smaller and an estimate of 1.2363 ps instead of 1.2366 ps (legs scaled by
  the foot ISF).
- The estimate depends on where the ring3 kicks land (doc/noise.md gives 1.6 dB as the method's
  resolution, which this finding does not bear out). Their ISF is the same curve in every run, but
  it has two steep steps, each within about a tenth of a cycle. a0 has no kick between phase 0.551 and 0.733,
  where the ISF rises from -9.0e12 to +1.3e12 rad/C, and a1 has none between 0.994 and 0.122, where
  it falls from -0.9e12 to -10.9e12 rad/C. Linear interpolation across each gap moves the ring's
  figure by 3.4 dB (-95.9 and -92.5 dBc/Hz at 1 MHz), against the 1.6 dB that doc/noise.md takes as
  its resolution. Pooled offline with a0's device densities and transfer, the 64 ring3 kicks of a0
  and a1 give -94.2 dBc/Hz and 1.294 ps. The spread from kick placement alone is therefore about
  0.07 ps, which is as large as the 0.06 ps allowed.
- The offline readings were made by short scripts outside the project, which read the runs' kick
  tables again.

## Attempts

All CPU figures are in CPU-minutes. "fit" is the sum of the model_* runs and ".noise" the sum of the
other noise_* runs besides the kicks.

| attempt | change | cpu_min_total | fit | noise_kicks | noise_edges | .noise | random_jitter_ps | against a0 |
|---|---|---|---|---|---|---|---|---|
| a0 | none (baseline) | 15.97 | 5.47 | 9.73 | 0.70 | 0.08 | 1.2366 | |
| a1 | komring/noise.py, KICK_SPACING 5e-9 to 3.5e-9 (run 148.25 ns, was 207.5 ns) | 12.82 | 5.12 | 6.98 | 0.65 | 0.07 | 1.3721 | +0.136 ps (+11.0%) |
| a2 | komring/noise.py, KICKS 40 to 30 (24 into ring3, 6 into the foot, run 157.5 ns) | 14.37 | 5.73 | 7.86 | 0.70 | 0.08 | 1.2670 | +0.030 ps (+2.5%) |
| a3 | komring/noise.py, measure_fit replaced by lock_fit (filter, pump, legs, held-foot rings, detector), and komring/model_bench.py, ring_runs split into held_rings and free_rings | 13.95 | 2.96 | 10.17 | 0.74 | 0.08 | 1.2366 | 0.000 ps |

Every attempt keeps 200 steps a cycle (1.23 ps). Other figures of the runs:

| attempt | ring3 ISF rms, mean (rad/C) | foot ISF mean (rad/C) | ring at 1 MHz, free | share of ring |
|---|---|---|---|---|
| a0 | 8.22e12, -5.99e12 | -9.52e12 | -95.9 dBc/Hz | 19.8% |
| a1 | 6.37e12, -3.13e12 | -9.41e12 | -92.5 dBc/Hz | 35.1% |
| a2 | 8.69e12, -6.86e12 | -9.49e12 | -94.9 dBc/Hz | 23.8% |
| a3 | 8.22e12, -5.99e12 | -9.52e12 | -95.9 dBc/Hz | 19.8% |

- a1 moves the estimate because its kicks land at other phases, not because the recovery is cut
  short (see Seen).
- a2 runs the first 30 of a0's kicks unchanged, so its 24 ring3 phases are a subset of a0's. It
  loses the kick at phase 0.049 and keeps the 0.55 to 0.73 gap. The foot's 6 kicks still read a flat
  sensitivity (-9.39e12 to -9.59e12 rad/C).
- a3 gives every figure of a0 exactly, because the runs that remain are the same decks. Its Fit
  carries zero for the three fields it does not measure, and noise.py reads none of them.
- `python3 -m pytest tests/test_noise.py tests/test_ring_noise.py -q` passes in a1, a2 and a3 (26
  passed each). tests/test_model_bench.py also passes in a3 (22 passed).

## Result

No attempt brings the bench under 10 CPU-minutes at ss_hot, wire 1. The lowest is a1 at 12.82, and
it moves random_jitter by 0.136 ps, beyond the 0.06 ps allowed. a2 (14.37, +0.030 ps) and a3 (13.95,
no change) keep the estimate within 0.06 ps of the baseline's 1.2366 ps. a3 removes 2.5 CPU-minutes of runs that the bench never reads and leaves every figure as it was,
but it repeats most of the model bench's fit in a second form, and it was not adopted. Adding
the measured savings of a3 to those of a2 or a1 gives about 11.6 and 10.3 CPU-minutes. Those sums were
not run. The kick transient must shrink further, but any change to the kick times moves the ring3
phases, and the estimate's spread from kick placement is already about 0.07 ps. The kicks should
therefore be placed to cover the ISF's two steps before the spacing or count is cut and judged
against the 5% limit.
