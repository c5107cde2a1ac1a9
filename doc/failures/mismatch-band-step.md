# mismatch: band 7 to 8 step above 1.5 nominal steps at 3 sigma

## Seen

The 30-seed legs run (benches/mismatch_legs.sp through komring/mismatch.py, tt, wire 1, vctrl at mid, foot held at its running level of 0.426 V for band 7 and 0.423 V for band 8) reads a band 7 to 8 step of 0.99 nominal steps on average with a sigma of 0.19, so mean plus 3 sigma is 1.57 against the 1.5 of the architecture (vco row). Single seeds range from 0.68 to 1.42. The nominal step is 137 uA. At ss_hot the same run reads 1.00 with a sigma of 0.15, or 1.45 at 3 sigma.

## Cause

The bias is drawn in the same run, and its nr line moves by 10.2 mV (sigma) from seed to seed, which scales every leg alike and moves the band 7 current by 13.7%. Taken over each seed's own band 7 current, which leaves that common scale out, the step reads 1.32 at 3 sigma at tt and 1.27 at ss_hot, so the legs' own units meet the row and the bias's nr spread takes it over at tt. The vco's own note on the band step (benches/vco_leg_mismatch.sp) reads the same figures at tt.

## Fix

Open. The spread of nr belongs to the bias's mirror banks. komring/mismatch.py gives both the plain figure (band_step_3sigma_high) and the one over the band 7 current (band_step_scaled_3sigma_high).

## Second attempt

We drew the 15 mV offsets on one group of devices at a time, with the delvtrand of every other
device set to 0 in a copy of the cells, and ran benches/mismatch_legs.sp through komring/mismatch.py's
deck and run functions at tt, wire 1, vctrl 0.35 V, foot held at 0.426 V and 0.423 V, seeds from 1
(schematic). The step is in nominal steps (137.2 uA):

| devices drawn | seeds | step, mean and sigma | step at +3 sigma | over band 7's own current, +3 sigma | band 7 current, sigma | v(nr), sigma |
|---|---|---|---|---|---|---|
| all, as in the loop bench | 30 | 0.993, 0.193 | 1.570 | 1.317 | 13.7% | 10.2 mV |
| vco only | 30 | 0.988, 0.136 | 1.395 | 1.415 | 1.5% | 0.0 mV |
| bias only | 30 | 1.011, 0.176 | 1.538 | 1.104 | 14.0% | 10.3 mV |
| Nrp and Nrf only | 20 | 1.018, 0.187 | 1.579 | 1.110 | 14.9% | 10.9 mV |
| Nout and the 40 Nrout only | 20 | 1.014, 0.026 | 1.091 | 1.019 | 2.0% | 1.4 mV |
| servo amplifier only (Nota devices) | 20 | 0.985, 0.051 | 1.139 | 1.029 | 4.1% | 3.0 mV |
| all, with Nrp, Nrf and Nout each split into 8 | 30 | 1.000, 0.141 | 1.424 | 1.328 | 7.1% | 4.9 mV |

The first row repeats the loop bench's figure, so the group runs read the same thing. The bias's
share comes from the feed of the nr bank, the diode Nrp and its copy Nrf. They are single devices
of 24 fins, so each carries a whole 15 mV offset. Together they set the 40 Iu into the nr bank, and
alone they move v(nr) by 10.9 mV and band 7's current by 14.9% (1 sigma), as much as the whole
bias does. The servo's offset (3.0 mV on nr) and the follower pair (1.4 mV) are small beside them.

Neither the measure nor the bench is at fault. The bench draws 15 mV on every device, as the
specification's mismatch rule says, and the plain figure is the one that judges the bands. The
tuning leg hangs on vctrl and Rt, not on nr, so a common scale of the units moves the band step
against each band's tuning range. Taking the step over band 7's own current does not remove that
scale either, because band 7's current holds the tuning leg (bias only, it still reads 1.10).

The last row is a copy of the cells with Nrp and Nrf each made of 8 parallel devices of 3 fins and
Nout of 8 devices of 4 fins, on the same nets. The nominal step stays at 137.2 uA and the merged
netlist is unchanged, while the step reads 1.42 at +3 sigma. The draws of that copy are not those
of the others, because it holds more devices. circuits/bias.sp is not changed in this attempt.
