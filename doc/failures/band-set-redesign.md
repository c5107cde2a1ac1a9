# bias and vco: an nr feed that falls with temperature and a tuning pair (attempt on a copy)

The design below is now drawn in the tree with vref at vdd/2 from the bias and re-weighted legs
(doc/band-set.md). This note keeps the copy's record.

We redrew the nr branch of the bias, the ring's legs and its tuning leg together on a copy of the
tree at commit 21772c5, ran the osc, model, noise and loop benches on it, and met the three range
rows at every corner at wire 1. The copy was not adopted, because the loop bench did not complete
at ff_cold, and its sources were not kept. This note holds what was drawn and what the benches
printed, so that the design can be drawn again.

## Design

The nr feed follows the second step of the temperature study (doc/failures/bias-nr-temperature-study.md),
four times wider and with a steeper Vgs over R part, and every repeated device is one compact
instance with an offset of 15 mV over the square root of its unit count.

| device | units | flavour | reason |
|---|---|---|---|
| Nrout | 48 | nmos_slvt, 1 fin | vdd over R share of the feed |
| Rbr | 1.65 kOhm x rscale | | about 48 units' worth at the tap voltage |
| Nca | 256 | nmos_slvt, 1 fin | sense units in weak inversion, Vgs falls with temperature |
| Ncf | 128 | nmos_slvt, 1 fin | follower inside the sense loop |
| Rc | 407 Ohm x rscale | | Vgs over R current |
| Ncs | 24 | pmos_slvt, 1 fin | sense feed |
| Nrp, Nrf | 160 each | pmos_slvt, 1 fin | diode and feed, low drop |
| nr bank (a over b) | 160 | nmos_lvt, 2 fins each | bank units as the ring-leg unit |

The leg unit's current at 125 C over that at -40 C read 0.728 at tt.

The ring's legs were redrawn as counts of ring-leg units on nr:

| leg | units |
|---|---|
| base | 228 |
| band bits b0 to b3 | 56, 112, 224, 448 |
| tuning pair, each tail | 160 |

The tuning leg became a degenerated pair (Nt on vctrl and Ntr on vref, 1120 fins each, Rt 270 Ohm
x rscale between the sources), whose tails are counts of ring-leg units, so its mid-window current
follows the nr unit as the other legs do. vref came from a 10 kOhm over 10 kOhm divider on vddr.
The foot, the ring's pull-ups and the rail capacitor moved to a ring rail of their own (vring) in
the benches that hold the foot, so that the model bench's leg sweep ties vddr to the supply and
vring to the held foot.

The pump's banks and sources were written in the same compact form with no change of size. The
follower headroom row of the bias crossings (100 mV plus three sigma of the follower's offset) took
the place of the nr unit's ratio, which no longer tracks vdd over R by design.

## Figures

From the osc bench (`python3 -m komring.bench osc`, schematic, wire 1, the bias's and legs' 30 seeds):

| corner | fmin_3sigma_ghz | fmax_3sigma_ghz | overlap_pct | warm-up vctrl (V) |
|---|---|---|---|---|
| tt, ss_hot, ff_cold, ss_cold, ff_hot | 1.70 to 2.79 | 5.19 to 7.67 | 8.2 to 11.6 | 0.29 to 0.42 |

Every range row and the warm-up drift were met at the five corners at wire 1. supply_sensitivity
read -0.16 to -0.39, because vref follows the ring supply, and the bench took 4.2 to 8.0
CPU-minutes a run. Wire 2 was not run.

Other benches on the copy:

| bench | setting | figures |
|---|---|---|
| bias crossings | five signoff corners | every row met, follower headroom included |
| foot noise | its own corners | every row met |
| noise | ss_hot | random_jitter 1.48 ps, 11 CPU-minutes |
| model | tt | bw 7.8 to 8.6 MHz, phase margin 68.7 deg, trim error 11.9% |
| loop | tt, wire 1 | model_error 13.5%, static_phase_error 25.6 ps |
| loop | ss_hot, wire 2 | model_error 17.0%, static_phase_error 35.6 ps |

Over the two loop runs lock_error read up to 17 ps, supply_jitter 1.6 to 1.8 ps and the band 7 to 8
step 1.32 nominal steps at 3 sigma. These loop runs used the pump as drawn before its compact form.

## Why it was not adopted

- The loop bench stopped at ff_cold on the pump's mismatch seed 13 with "timestep too small" at
  xbias.enb, and the cause was not run down.
- model_error rose from 2.8 to 4.4% to 13.5 and 17.0%, within the 20% limit but with little margin
  left. The loop bench's local fit draws the band as a line, and the pair's tuning is curved, which
  is the likely cause. It was not checked.
- static_phase_error at ss_hot, wire 2 came within 4.4 ps of its 40 ps limit, and supply_jitter rose
  from 0.15 to 0.70 ps to 1.6 to 1.8 ps with vref on the ring supply. vref needs a quiet source of its own.
- Wire 2 of the osc bench, four of the six loop settings, the model bench at ss_hot and ff_cold, and
  signoff itself were not run.
