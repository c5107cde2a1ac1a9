# mismatch: band 7 to 8 step above 1.5 nominal steps at 3 sigma

## Seen

The 30-seed legs run (benches/mismatch_legs.sp through komring/mismatch.py, tt, wire 1, vctrl at mid, foot held at its running level of 0.426 V for band 7 and 0.423 V for band 8) reads a band 7 to 8 step of 0.99 nominal steps on average with a sigma of 0.19, so mean plus 3 sigma is 1.57 against the 1.5 of the architecture (vco row). Single seeds range from 0.68 to 1.42. The nominal step is 137 uA. At ss_hot the same run reads 1.00 with a sigma of 0.15, or 1.45 at 3 sigma.

## Cause

The bias is drawn in the same run, and its nr line moves by 10.2 mV (sigma) from seed to seed, which scales every leg alike and moves the band 7 current by 13.7%. Taken over each seed's own band 7 current, which leaves that common scale out, the step reads 1.32 at 3 sigma at tt and 1.27 at ss_hot, so the legs' own units meet the row and the bias's nr spread takes it over at tt. The vco's own note on the band step (benches/vco_leg_mismatch.sp) reads the same figures at tt.

## Fix

Open. The spread of nr belongs to the bias's mirror banks. komring/mismatch.py gives both the plain figure (band_step_3sigma_high) and the one over the band 7 current (band_step_scaled_3sigma_high).
