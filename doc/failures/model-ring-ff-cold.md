# model: held-foot rings stopped at ff_cold

## Seen

The model bench at ff_cold, wire 1 (`python3 -m komring.model_bench --corner ff_cold`), stopped in its held-foot ring run at 1.68 ns, just after en rose, with "Timestep too small ... trouble with node xvco3.ring1". tt and ss_hot had run.

## Cause

This is the ff_cold start of the oscillator grid (design review, L3). Each buffer's divclk carried only its wire load, so its driver switched it in well under a picosecond, and Newton lost the step while several rings started together.

## Fix

Every divclk in the model bench's ring runs now drives a div2 held in reset, its next stage in the loop. The run then completes at ff_cold, wire 1 (2.9 ps step), and the check ring agrees with the band table within 0.04%.
