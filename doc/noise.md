# Random jitter

ngspice has no periodic noise analysis, and its devices are silent in transient. The random jitter
of komring is therefore an estimate from simulated sensitivities and device noise, combined through
the loop's own transfer. Every figure in this note is such an estimate. None of them is the jitter of
a noiseless run.

## Sources and how they reach the output

We sort the noise into the sources that the loop high-passes (those that move the oscillator) and
those that it low-passes (those that move the edges at the detector).

| group | what | how it reaches the phase |
|---|---|---|
| ring | the pull-up and pull-down of every stage, flicker included | impulse sensitivity of its node (pull-up) or of its node against the foot (pull-down) |
| legs | base, band and tuning legs of the foot | impulse sensitivity of the foot |
| filtered bias | the bias core, the nr filter's resistor and the legs' bank | impulse sensitivity of the foot |
| loop filter (vctrl) | the filter's resistor | Kv, with the pump idle and the preset released |
| pump (vctrl), preset (vctrl) | leakage noise of the idle pump and the released preset | Kv |
| pump | the pump with both halves on, and the bias that feeds it | gated by the overlap of the two halves, at the detector |
| detector | the flip-flop and driver nodes from ref and fb to the pump's switch drivers | edge timing at the detector |
| reference buffer | two inverters that drive ref (a bench stand-in for the clock tree's last buffer) | edge timing at the detector |

The oscillator's groups go through |1/(1+G)|^2 and the detector's through |N G/(1+G)|^2, where G is
the sampled open loop of the model (doc/model.md) with the band, code, Kv, pump current and filter
that the bench fits at its own corner. The output's phase density is integrated from 10 kHz to
100 MHz, and the jitter is the rms phase over 2 pi times 4.0 GHz.

## Method

The bench is `python3 -m komring.noise`, which signoff runs as the noise bench at ss_hot, wire 1
and 2. It works on the netlist signoff hands it.

1. Fit. The model bench's own fit runs at the corner (legs, ring, pump, detector, divider, bias,
   filter). The reference calibration picks the band and DAC code at N = 16, and the fit gives the
   lock voltage, Kv, the pump current and the overlap of the pump's two halves.
2. Kicks. Two identical rings with buffer and div2 run at the lock band and lock voltage with nr
   held at the bias's own level. One ring gets 40 kicks of 0.5 fC, 5 ns (about 20 cycles) apart,
   each up to one cycle late by a fixed pseudo-random amount. Every fifth goes into the foot and the
   rest into ring3, each kind alternately in and out. The step is 1.23 ps (200 steps a cycle). The phase moved by each kick is read from the edge offset between the twins three edges
   before the kick and again at 0.8 of the way to the next kick of either kind, so the rail
   capacitor's slow recovery counts with its kick.
3. Ring devices. The voltages of the unkicked ring's ring2, ring3 and foot are sampled at 64 phases
   of a cycle. At each phase the stage's pull-up and pull-down are simulated alone with every
   terminal held at those voltages, and .noise reads each device's drain current density from
   10 kHz to 10 GHz. The white floor is the lowest density of the sweep, and the rest is the slow
   (flicker) excess.
4. Foot, vctrl and pump. .noise at the lock point of the foot current (legs and bias, the foot held
   at the ring's mean foot level), of vctrl (filter, idle pump and released preset; a noiseless
   1 MH inductor holds vctrl's DC level and is open at every offset) and of the pump's output
   current with both halves on.
5. Edges. A short transient of the detector and pump with coincident ref and fb edges gives every
   path node's slew. At 8 times from where the node leaves its level to its mid-supply crossing,
   the node's transistors are held at their voltages and .noise reads their current densities. A
   charge q on the node moves its crossing by q / I, I being the node's current at the crossing.
6. Combination. White noise reaches the phase through the rms of the sensitivity times the noise's
   root over the cycle, and slow noise through the mean of that product. The pump's white noise
   counts for its duty, and its slow noise for the duty squared. The white part of each edge is
   sampled once a reference cycle. The five ring stages are taken as alike.

The .noise runs use the sparse solver, because KLU breaks .noise. The kick method is tested on a
sine oscillator whose impulse sensitivity is known, and the .noise reading on two resistors of
known noise (tests/test_ring_noise.py, tests/test_noise.py).

## Results

Run: `signoff sim signoff/komring.toml noise --corner ss_hot --at wire=1,2 -j 2`, schematic, at the
commit that added the bench. At both wire settings the fit picked band 6 and code 8 at N = 16:
Kv 2.66 GHz/V, pump current 21.3 uA, filter 9.6 kOhm, 21.6 pF and 0.745 pF (the corner's rscale
and cscale of 1.2). The kicked rings ran at 3.963 GHz, 0.9% under the fit's 4.0 GHz at the same
vctrl. The bench took 16.5 and 16.2 CPU-minutes, 9.8 and 9.6 of them in the kicks. The CI run of
commit 34f57b8 read the same 1.237 and 1.297 ps, in 15.2 and 15.0 CPU-minutes.

| figure | wire 1 | wire 2 |
|---|---|---|
| random jitter, 10 kHz to 100 MHz (estimate) | 1.24 ps | 1.30 ps |
| phase noise at 1 MHz, locked | -103.8 dBc/Hz | -103.4 dBc/Hz |
| phase noise at 10 MHz, locked | -107.8 dBc/Hz | -107.4 dBc/Hz |
| free-running phase noise at 1 MHz, all oscillator groups | -88.5 dBc/Hz | -88.1 dBc/Hz |
| ring3 ISF, rms and mean | 8.22e12, -5.99e12 rad/C | 7.65e12, -5.22e12 rad/C |
| foot ISF, mean (rms within 0.1% of it) | -9.52e12 rad/C | -9.54e12 rad/C |
| overlap of the pump's halves, share of the cycle | 1.34% | 1.77% |

Share of the jitter's variance and free-running phase noise at 1 MHz by group:

| group | share, wire 1 | share, wire 2 | free-running at 1 MHz, wire 1 | wire 2 |
|---|---|---|---|---|
| loop filter (vctrl) | 45.1% | 41.0% | -91.6 dBc/Hz | -91.6 dBc/Hz |
| legs | 30.7% | 28.0% | -93.7 dBc/Hz | -93.6 dBc/Hz |
| ring | 19.8% | 26.1% | -95.9 dBc/Hz | -94.3 dBc/Hz |
| pump | 2.9% | 3.6% | | |
| detector | 0.75% | 0.65% | | |
| filtered bias | 0.66% | 0.60% | -103.9 dBc/Hz | -103.8 dBc/Hz |
| reference buffer | 0.07% | 0.04% | | |
| pump and preset leakage (vctrl) | under 0.001% | under 0.001% | -142 dBc/Hz | -142 dBc/Hz |

The row is at most 5 ps, so the estimate meets it with a margin of about 3.7 ps at both settings.
The loop filter's resistor leads. Its noise on vctrl is flat up to the C2 pole near 30 MHz, so the
loop leaves the part above its 7.5 MHz bandwidth. The legs come next, and the bias behind its
filter is 10 dB under them at 1 MHz, as the foot-noise bench found (doc/noise-ring.md,
doc/noise-foot.md). The ring's own devices give -94 to -96 dBc/Hz at 1 MHz. That is 8 to 12 dB under
the earlier bracket of 2qI to 4qI over the cycle, because .noise at the cycle's voltages finds the
devices' noise well under 2qI where the sensitivity is large. The detector's groups are small,
because the loop is wide and N is only 16.

A first form of the bench put 20 kicks into each of ring3 and the foot, 5.05 ns apart. It read
1.23 ps at wire 1 and 1.47 ps at wire 2, with the ring at -96.0 and -91.1 dBc/Hz. The two runs' ring
node voltages agreed within 1 mV. The ISF changes fast near the ring's edges, so 20 points, spread
unevenly by the ring's exact frequency, gave a different picture in each run. The bench now puts 32
kicks into ring3 and 8 into the foot, whose sensitivity is flat, each up to one cycle late by a
fixed pseudo-random amount, and samples the devices at 64 phases, not 32. The two settings then agree
within 1.6 dB on the ring. We take that spread as the resolution of the ring's figure.

That resolution is too fine. In runs with the kicks 3.5 ns apart (failure note on the noise bench's
CPU time), the ring3 kicks land at other phases, and the ISF's two steep steps, each within about a
tenth of a cycle, each fell in a gap between kicks in one of the runs. The ring's figure then moved
by 3.4 dB (-95.9 and -92.5 dBc/Hz at 1 MHz), and the jitter from 1.24 to 1.37 ps. The 64 ring3
kicks of both runs pooled give 1.29 ps, so kick placement alone spreads the estimate by about
0.07 ps. Every figure stays under the 5 ps limit.

## What the estimate leaves out

- The dividers, the output buffer and the supply's own noise are not estimated. The fb edge in the
  bench comes from a two-inverter stand-in, which is left out of the sums.
- The flip-flop's regeneration after the crossing, and any noise that moves a node before it leaves
  its level, are not counted in the edge figures.
- Flicker is taken as quasi-static over the cycle, and the first stage (a NAND with en) as alike
  with the other four.
- Only ss_hot is run, where the specification states the row.
