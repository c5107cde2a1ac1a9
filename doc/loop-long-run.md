# Long closed-loop run at tt

The loop bench reads its mean edge error over reference cycles 17 to 48 of a run that starts with
the reference 10 ps late. We ran the same deck for 200 reference cycles, and once more for 48
cycles with the reference 10 ps early, to see whether that window is past the start's tail.

## Runs

Both runs take benches/loop.sp with its own defaults, which are the start values of the tt, wire 1
lock run of the CI (band 6, code 7, vstart 0.34930 V, the holds released 0.1 ns before the first
divided edge, 1.23 ps step, 10 mV of 50 MHz ripple on vddr), and change only the reference delay
and the stop time. They ran on the schematic at tt, wire 1, before the deck held nr with vctrl and vc1
and released the holds at the ripple's zero crossing, and were not run again since:

```
python3 -m komring.loop --cycles 200 --late 10 --folder build/mismatchloop/long_tt
python3 -m komring.loop --cycles 48 --late -10 --folder build/mismatchloop/long_tt
```

The entry refuses any other corner or wire, because the defaults were searched at tt, wire 1
only. The 200-cycle run took 121.4 CPU-minutes and the reversed run 28.2, on a machine shared
with other jobs.

## Results

| run | first edge error | cycles 17 to 48, mean and drift | cycles 151 to 200, mean and drift |
|---|---|---|---|
| reference 10 ps late, 200 cycles | -9.56 ps | 4.43 ps, -0.18 ps | 3.00 ps, -0.01 ps |
| reference 10 ps early, 48 cycles | +10.44 ps | 2.30 ps, +0.24 ps | not run |

- The bench's window reads 1.43 ps above the settled mean of cycles 151 to 200, inside the 2 ps
  that the design review allows for the start's tail.
- The reversed start reads 2.13 ps below the late start over the same window, inside the 3 ps
  allowed.
- Cycles 49 to 100 read 3.45 ps and cycles 101 to 150 3.05 ps, so the tail has gone by cycle 100.

The edge error repeats every 5 reference cycles with the 50 MHz ripple (1.74, 5.15, 5.47, 2.42 and
0.20 ps over the last five cycles). A window of 32 cycles holds 6.4 ripple periods, so part of the
gap between the windows is the ripple's phase rather than the tail. The settled mean of 3.00 ps is
the loop's own static phase error at tt without mismatch.
