# Figures

Each figure in doc/ is drawn by komring/plots.py from transistor runs that the script starts itself, on the schematic at wire 1. `make plots` remakes all three. `python3 -m komring.plots FIGURE --replot --folder F` draws again from the table of an earlier run in F without simulating.

## Tuning curves

![tuning curves](tuning-curves.png)

The figure shows the output frequency of all 16 bands against vctrl at tt, ss_hot and ff_cold. Each band has five points evenly spaced over the control window (0.20 V from each rail). Each point is one ring with its buffer on the clean ring supply, read over 8 ns after a 4 ns start, as the osc bench reads its band ends.

Every ring runs in a deck of its own, with its own bias, as on the chip. When several rings share one bias, the supply ramp kicks the nr line more with every ring on it and the grid reads high. At tt, band 4 at vctrl = 0.35 V read 3.757 GHz among 16 rings, 3.648 GHz among 5 and 3.619 GHz alone, at 0.155 CPU-minutes a ring in each case.

| corner | band 0 at the bottom | band 15 at the top | least overlap of adjacent bands |
|---|---|---|---|
| tt | 1.803 GHz | 7.029 GHz | 8.4% |
| ss_hot | 1.691 GHz | 5.759 GHz | 6.6% |
| ff_cold | 1.951 GHz | 8.597 GHz | 10.1% |

The slope of the band nearest 4 GHz at mid falls from the bottom of the window to the top: 3.68 to
2.72 GHz/V at tt (band 5), 2.52 to 2.19 GHz/V at ss_hot (band 7) and 5.20 to 3.38 GHz/V at
ff_cold (band 3). At the bottom of the window the tuning pair's vctrl side leaves its tail little
drop, so the low bands bend there, most at ff_cold, where the first step's slope is 1.3 times the
band's secant over the window. The osc bench's slope at the lock point stays within 3% of the
trim's secant at tt and ff_cold.

Run: `python3 -m komring.plots tuning --folder build/plots/tuning` on the redrawn band set, 240
rings in 24.1 CPU-minutes. Wire 2 was not run.

## Lock transient

![lock transient](lock-transient.png)

The figure shows the loop bench's lock run at tt: the edge error (fb minus ref) of each reference cycle and vctrl over the 48 reference cycles, with the 10 mV, 50 MHz ripple on the ring supply. The script runs the loop bench's calibration on transistors (band search, gain trim and lock voltage search, open loop) and then its closed loop at N = 16. The mismatch runs and the model comparison of the loop bench are left out.

Note that this is not an acquisition from reset. The loop starts at the open-loop lock voltage with vctrl, vc1, nr and vref held until the ripple's zero crossing just before the first divided edge, and the reference's first edge 10 ps after that edge, as the loop bench starts it. The error settles from -10 ps within about 14 cycles and then follows the ripple, between 2.7 and 7.7 ps with a 20 ns period. The same table gives a lock error of 7.66 ps and a mean edge error of 5.07 ps over the last 32 reference cycles (band 5, code 6, lock voltage 0.3462 V), as the loop bench's run at tt, wire 1 in the CI run of commit de01d08 did.

Run: `python3 -m komring.plots lock --folder build/plots/lock2` on the redrawn band set, 14.1 CPU-minutes, of which the closed loop took 11.3. Only tt at wire 1 was run. The script now takes the loop bench's own start (the probe of the first divided edge, the moved divider reset and the release at the ripple's zero crossing); its earlier form called the lock search without the start it needs and stopped.

## Phase noise by source

![phase noise by source](phase-noise.png)

The figure shows the locked phase noise at ss_hot by source group, as the noise bench estimates it
from charge kicks, .noise at the cycle's bias points and the loop fitted at the corner
(doc/noise.md). It is an estimate from sensitivities and device noise, not a simulated spectrum.
The oscillator's groups fall away below the loop's bandwidth and the detector's groups above it.
The ring's own devices (35% of the variance), the foot legs (31%) and the loop filter's resistor
(30%) set the peak, and the pump adds 2% and the filtered bias, with vref's filter, 1%.

Run: `python3 -m komring.plots noise --folder build/plots/noise`, ss_hot, wire 1, schematic, on the
redrawn band set, 6.7 CPU-minutes. It read 1.37 ps of random jitter, as the bench's signoff run at
the same setting did (CI run of commit de01d08). Wire 2 was not plotted.
