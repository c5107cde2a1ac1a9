# Ring noise

The ring's own phase noise is estimated from its impulse sensitivity function (ISF) and the noise of the
devices that drive each ring node. ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure in this note is an estimate from sensitivities and device noise, not a
simulated noise spectrum.

## Ring

The ring is five stages on a shared foot, with an 8 pF rail capacitor between vddr and the foot. Every
leg of the foot is a count of ring-leg units at about one Iu each: a base leg of 280 units, band legs of
40, 80, 160 and 320 units, and a degenerated tuning leg. The inverters are 3800/3280 fins, so the ring
draws about 1.9 mA at 4 GHz at ss_hot. Current sets the ring's noise at a given frequency, and the
foot's headroom limits the swing, so we raised the current. The ring, legs and
rail capacitor are eight times the size of the first ring, and the band table is where it was.

## Method

- benches/ring_kick.sp runs two identical rings at band 6 with vctrl at mid window, which is 4.00 GHz at
  ss_hot, on an ideal Iu reference mirrored through the bias's own unit stack.
- One ring gets 40 kicks of 0.5 fC into ring3, 5 ns (about 20 cycles) apart, alternately into and out of
  the node, so the twins stay within a few ps of each other. The time step is 1.23 ps (200 steps a
  cycle).
- `python3 -m komring.ring_noise --corner ss_hot` merges repeated devices (the same circuit at zero mismatch, to about 5 ppm of current), runs
  the deck and reads each kick's phase shift from the edge offset between the twins, averaged over three
  edges before the kick and again 4 ns after it. The slow recovery of the rail capacitor is then counted
  with its kick.
- The ISF is Gamma(x) = d(phi)/dq in rad/C over the phase x of the kicked ring's cycle. Its rms and mean
  come from the trapezoid rule around the cycle.
- The five nodes are taken as alike. The phase noise at offset f is N Gamma_rms^2 S_i / (2 (2 pi f)^2)
  with N = 5. S_i is bracketed as 2qI to 4qI with I the ring's mean current, as in the design review. As a
  second reading, S_i follows the kicked node's own pair, 2q to 4q times |i_n| + |i_p| of Nn3 and Np3 at
  each phase of the cycle.

## Results

Run: benches/ring_kick.sp through komring/ring_noise.py, ss_hot, wire 1, band 6, vctrl = vdd/2,
schematic, 5.7 CPU-minutes.

| figure | value |
|---|---|
| ring frequency | 4.00 GHz |
| ring current | 1.91 mA |
| kicks read | 40, each 0.497 fC |
| largest offset between the twins | 0.18 ps |
| ISF rms | 7.42e12 rad/C |
| ISF mean | -4.97e12 rad/C |
| phase noise at 1 MHz, 2qI to 4qI over the cycle | -86.7 to -83.7 dBc/Hz |
| phase noise at 1 MHz, pair current at each phase, 2q to 4q | -89.6 to -86.6 dBc/Hz |

Consecutive kicks are of opposite sign and land at nearly the same phase. Where the ISF is flat they
agree within a few percent, so 0.5 fC is small enough for the ISF to be linear. The ISF is negative over
about two thirds of the cycle. Charge put into a ring node
ends on the rail capacitor and slows the ring for a few cycles, which makes the mean two thirds of the
rms. Low-frequency noise in the ring, flicker included, therefore turns into phase noise strongly.

The first ring (240 uA, same method, in the design review under L1) gave an ISF rms of 7.6e13 rad/C.
The eightfold ring has a tenth of that ISF and eight times the noise current, so its phase noise is about
11 dB lower. Note
that the formula used here has 2 (2 pi f)^2 in the denominator. The review's -78 to -75 dBc/Hz for the
first ring correspond to 4 (2 pi f)^2, so on this note's formula the first ring sat near -75 to -72
dBc/Hz.

## What is not in these figures

- The legs' and the bias's current noise reach the ring through the foot, and the foot-noise bench gives
  them. The whole VCO at 1 MHz is this ring figure plus that one.
- Flicker noise of the ring's own devices, which the large ISF mean converts, was not estimated. It needs
  the flicker density of the inverters at the cycle's bias points from .noise.
- Only ss_hot at wire 1 was run.

## Since then

The noise bench (doc/noise.md) replaces the 2qI to 4qI bracket. It reads the pull-up's and
pull-down's current density by .noise at 64 phases of the cycle, flicker included, and weights the
pull-down by the sensitivity of its node against the foot. It puts the ring's own devices at -94 to
-96 dBc/Hz at 1 MHz at ss_hot, and adds the legs, the bias, the filter, the pump and the detector
through the loop's transfer.
