# bias: ring foot noise from the bias

## Seen

The first loop's ring took its legs' gate line straight from the bias's nr bank, fed from the pump's pb bank at 4 Iu. A .noise run of the foot current at ss_hot (foot held at 0.36 V, band 8, vctrl at mid) read 9.2e-11 A/rtHz at 1 MHz on 269 uA, 93% of it from the bias (ladder, Rb, pb bank), mirrored about 70 times into the ring.

## Cause

Every source in the bias reaches the legs unfiltered, and the legs' gain from nr to the foot is gm of the whole ring current. The bias's own devices run at Iu or below, most of them in deep weak inversion.

## Attempts

Each figure is the foot current noise from benches/foot_noise.sp (`make footnoise`), schematic, wire 1, band 8, vctrl at mid, foot at 0.36 V (ss_hot) and 0.40 V (tt). "Bias" is the bias core, the nr bank and the filter together.

| nr branch and filter | ring foot | bias over legs, 1 MHz | worst from 3 MHz up | result |
|---|---|---|---|---|
| 28 Iu follower branch, 1 MOhm, 20 pF | 505 uA, ss_hot | -5.6 dB | not run (-25 dB at 10 MHz) | met at 1 MHz |
| 40 Iu follower branch, 1 MOhm, 20 pF | 2.05 mA ss_hot, 2.54 mA tt | +0.5 dB ss_hot, +4.3 dB tt | -8.8 dB ss_hot, -4.8 dB tt | missed |
| 40 Iu follower branch, 4 MOhm, 32 pF | 2.06 mA ss_hot, 2.54 mA tt | -9.6 dB ss_hot, -5.8 dB tt | -18.8 dB ss_hot, -14.9 dB tt | met |

The first row ran against the ring of that hour (about 0.5 mA). The ring then grew to about 2 mA of leg current, and the filter resistor's share grew with the legs' gm while the legs' own noise grew only with the root of their current, so the same filter missed by 4 dB at tt.

## Fix

The legs' gate line now comes from a branch of its own, a follower on the servo output into Rb/40, and reaches the legs through 4 MOhm and 32 pF with a bypass switch for the start. The bias core and the bank now sit more than 20 dB under the legs; the filter resistor is what remains, and its share at the legs' gate falls only as one over the root of R, so C carries most of the margin. A ring that draws more leg current needs a larger C again.
