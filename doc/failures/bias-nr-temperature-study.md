# bias: an nr feed that falls with temperature (study on a copy)

The ring legs' unit follows vdd over R, so at a fixed code the ring runs 46 to 59% faster at 125 C
than at -40 C at band 0 and 23 to 36% faster at band 15, and the single diode and feed of the nr
branch give one leg unit a spread of about 22% at 1 sigma at tt (band 7's foot current moves by
13.7% over the loop bench's seeds). We redrew the nr branch on a copy of the
project to see how far a current that falls with temperature and a feed of repeated units take
these. The copy was not adopted: the band set would have to be re-weighted for the new unit
current, the tuning leg changed, and every bench rerun. The design and figures below are from that
copy, and the circuits, deck and script named here are not in the tree.

## Design

The redrawn nr branch feeds the 40-unit nr bank from the sum of two currents. Both
flow through one pmos diode, which is copied into the bank:

- A Vgs over R part carries about nine tenths of the sum. 64 slvt sense units (Nca, one fin each)
  hold their own gate voltage across Rc (1.35 kOhm x rscale). 32 slvt follower units (Ncf) close the
  loop from the sense node cg to ca. The sense units run in weak inversion at about Iu/10 a fin, so
  their Vgs falls from 185 mV at -40 C to 100 mV at 125 C (tt) and the part falls to 0.54 of its
  cold value.
- A vdd over R part carries the rest (about 3.3 Iu at tt). Four one-fin slvt followers on og (Nrout)
  drive Rbr (80k/4 x rscale). At four times the output device's density, xr sits about 50 mV under
  x, which adds headroom.
- The diode (Nrp) and the feed (Nrf) are 40 pmos_slvt units of one fin each. Six more units (Ncs)
  supply the sense units. The slvt flavour keeps the diode drop low, so both followers keep well
  over 100 mV at the slow crossings.
- The Vgs over R loop also rests with no current. A copy of one pb column (Nst_c1 to Nst_c4, Iu/2)
  feeds cg whenever the pump bias runs, and Ncg_off holds cg low while en is low.

The output device, servo, ladder and pump banks are unchanged, so Iu R / vdd of the pump banks is
unchanged too. The ring legs' unit now falls with temperature and rises at the ss corners, where the
sense units' Vgs is larger, which also narrows the process spread of the ring's frequency.

| device | units | fins a unit | flavour | reason |
|---|---|---|---|---|
| Nrout | 4 | 1 | nmos_slvt | vdd over R share, xr under x |
| Rbr | 1 | | 80k/4 x rscale | about 3.3 Iu |
| Nca | 64 | 1 | nmos_slvt | weak inversion, Vgs falls 0.5 mV/K |
| Ncf | 32 | 1 | nmos_slvt | inside the loop, its offset does not reach ca |
| Rc | 1 | | 1.35 kOhm x rscale | 115 uA at tt |
| Ncs | 6 | 1 | pmos_slvt | sense feed, error near 4% |
| Nrp, Nrf | 40 each | 1 | pmos_slvt | one unit a bank unit, low diode drop |
| Nst_c1..4 | 1 column | 2 | pmos_slvt | start, Iu/2 from pb |

## DC figures per corner

From benches/bias_nr.sp (bias with one ring-leg unit at 0.40 V as load, merged netlist, wire 1, no
mismatch). The nr unit is the nr bank's current over 40, times 8 kOhm x rscale over vdd, as in
benches/bias_check.sp. "Nrout" and "Ncf" give drain-source voltage over the kit's vdssat of the
first unit. The drawn follower is the drawn Nrout.

| corner | nr unit R / vdd, drawn | nr unit R / vdd, new | leg unit (uA), new | Nrout vds / vdssat (mV) | Ncf vds / vdssat (mV) | drawn follower vds / vdssat (mV) |
|---|---|---|---|---|---|---|
| tt | 0.0407 | 0.0388 | 3.46 | 203 / 97 | 276 / 102 | 96 / 78 |
| ss_hot | 0.0413 | 0.0309 | 2.20 | 244 / 112 | 343 / 111 | 109 / 95 |
| ff_cold | 0.0410 | 0.0426 | 4.96 | 192 / 86 | 258 / 93 | 95 / 66 |
| ss_cold | 0.0386 | 0.0466 | 3.26 | 141 / 86 | 168 / 100 | 57 / 68 |
| ff_hot | 0.0438 | 0.0272 | 3.23 | 299 / 114 | 439 / 107 | 145 / 96 |
| ss_passive_low | 0.0391 | 0.0333 | 3.52 | 207 / 123 | 282 / 127 | 79 / 102 |
| ff_hot_low | 0.0422 | 0.0278 | 2.99 | 258 / 112 | 376 / 107 | 115 / 96 |
| ff_passive_high | 0.0424 | 0.0423 | 3.31 | 210 / 77 | 292 / 81 | 114 / 62 |

The nr unit no longer tracks vdd / R, by design: it reads 0.0466 at ss_cold and 0.0272 at ff_hot.
The nr row of `python3 -m komring.crossings --blocks bias` (0.04 within 5%) therefore fails at most
corners and must be replaced by a row on the legs' temperature ratio, or dropped.

## Leg current and frequency, 125 C against -40 C

For each process, supply and passive setting of the corner table, the bias was run at -40 and
125 C (benches/bias_nr.sp). The ring's frequency at band 0 and band 15 with vctrl at vdd/2 comes
from the model bench's own method: held-foot rings give frequency and ring current against the foot
level, a DC sweep gives the band's leg current against foot level and unit current (nr from an ideal
feed into a 40-unit bank), and the band sits where the two currents meet. "scale" is the leg unit over
the ideal unit 0.04 vdd / (8 kOhm x rscale).

| setting (process, vdd, passives) | leg ratio, drawn | leg ratio, new | band 0 ratio, drawn | band 0 ratio, new | band 15 ratio, drawn | band 15 ratio, new |
|---|---|---|---|---|---|---|
| tt, 0.70 V, x1.0 | 1.080 | 0.653 | 1.522 | 1.208 | 1.309 | 0.976 |
| ss, 0.665 V, x1.2 (ss_cold, ss_hot) | 1.079 | 0.673 | 1.529 | 1.200 | 1.303 | 0.964 |
| ff, 0.735 V, x0.8 (ff_cold, ff_hot) | 1.077 | 0.651 | 1.496 | 1.213 | 1.288 | 0.979 |
| ff, 0.665 V, x0.8 | 1.091 | 0.641 | 1.558 | 1.220 | 1.325 | 0.971 |
| ss, 0.665 V, x0.8 | 1.067 | 0.722 | 1.455 | 1.175 | 1.230 | 0.948 |
| ff, 0.735 V, x1.2 | 1.088 | 0.598 | 1.587 | 1.255 | 1.358 | 0.978 |

Band 15 now moves by 2 to 5% over the temperature range at every setting, well inside the ~10%
tuning headroom. Band 0 still moves by 18 to 26%. The cause is the tuning leg, which at fixed vctrl
is not fed from nr: at tt it carries 30% of band 0's current at -40 C and 38% at 125 C, rising from
430 to 617 uA at a unit scale of 1, while everything from nr falls. A steeper nr fall would pull band 0
in but push band 15 out: with the sense units at about half this density (96 units, four feed
copies), tt read 1.158 at band 0 and 0.918 at band 15. Holding band 0 within 10% needs a tuning leg
whose current also falls with temperature (for instance a degeneration that tracks Rc's Vgs, or the
tuning leg fed from a copy of nr), which is a change to circuits/vco.sp and was not made.

## Mismatch over 30 seeds

benches/bias_nr.sp as written (not merged), mismatch = 1, header seeds 1 to 30 as komring/mismatch.py
and komring/leg_mismatch.py draw them. "feed" is the nr branch without the nr bank (Nrout, Rbr, the
Vgs over R loop, its start column, diode, feed, off and bypass devices). "nr" adds the nr bank.
"bias" mismatches every bias device, and "bias and leg" adds the one ring-leg unit used as load.

| corner | devices mismatched | leg unit sigma, drawn | leg unit sigma, new |
|---|---|---|---|
| tt | feed | not run | 4.61% |
| tt | nr (feed and bank) | 22.4% | 5.68% |
| tt | bank alone | not run | 2.60% |
| tt | bias | 22.7% | 5.32% |
| tt | bias and leg | 22.4% | 17.9% |
| ss_hot | nr (feed and bank) | not run | 5.09% |
| ss_passive_low | bias | not run | 4.03% |

The one ring-leg unit's own offset dominates the last row. A band sums its units' offsets, so band 7
(560 units) should see the bias's figure plus about 0.7% from its legs. That figure is derived from the
single unit's spread and was not run with benches/vco_leg_mismatch.sp.

## Headroom with offsets

Over the 30 seeds (every bias device mismatched), the followers' drain-source voltage at the two
slowest crossings:

| corner | Nrout vds mean, mean - 3 sigma (mV) | Ncf vds mean, mean - 3 sigma (mV) | Ncf vds - vdssat, mean - 3 sigma (mV) |
|---|---|---|---|
| ss_passive_low | 212, 144 | 290, 269 | 136 |
| tt | 206, 135 | 284, 266 | 157 |
| ss_cold | 141 nominal, not run with seeds | 168 nominal, not run with seeds | 68 nominal |

Ncf, which carries nine tenths of the current, keeps over 260 mV at -3 sigma where seeds were run and
168 mV nominal at ss_cold, against a seed sigma of about 7 mV. Nrout keeps 144 mV at -3 sigma at
ss_passive_low, but its sigma there is about 23 mV (four units), so at ss_cold (141 mV nominal) it would
fall to roughly 75 mV at -3 sigma. This estimate was not run. More Nrout units at one fin, with Rbr
scaled, would cut that sigma.

## Pump banks

`python3 -m komring.crossings --corners tt,ss_hot,ff_cold,ss_cold,ss_passive_low,ff_hot_low --blocks bias --jobs 1`
gives:

| corner | Iu R / vdd, nb bank | Iu R / vdd, pb bank | Iu feed start | leg unit settled after bypass opens |
|---|---|---|---|---|
| tt | 0.04061 | 0.0398 | 1.05 ns | 139 ns |
| ss_hot | 0.0411 | 0.0400 | 1.19 ns | 257 ns |
| ff_cold | 0.04067 | 0.03972 | 0.88 ns | 76 ns |
| ss_cold | 0.03983 | 0.03952 | 1.44 ns | 187 ns |
| ss_passive_low | 0.04012 | 0.03964 | 0.95 ns | 128 ns |
| ff_hot_low | 0.04148 | 0.0401 | 0.84 ns | 119 ns |

Both pump banks stay within 4% of 0.04 at every corner run, as before, because nothing upstream of og moved. The start and settling rows pass. The script reports 5 of 6 runs failed only because of the nr unit row (0.0278 to 0.0466).

## Commands and cost

```
python3 -m komring.nr_study ring                 # held-foot rings and band legs, 12 settings, 11.0 CPU-min
python3 -m komring.nr_study dc --tag drawn       # before the change
python3 -m komring.nr_study dc --tag final       # 8 corners and 12 settings at -40 and 125 C, 0.08 CPU-min
python3 -m komring.nr_study frequency --tag final
python3 -m komring.nr_study seeds --tag final --corner C --keep feed|nr|bias|all
python3 -m komring.crossings --corners tt,ss_hot,ff_cold,ss_cold,ss_passive_low,ff_hot_low --blocks bias --jobs 1 --folder build/crossings_bias
```

The ring and leg tables took 11.0 CPU-minutes, the DC runs of every candidate about 0.8, the mismatch seeds about 8 (one ss_cold set stopped after its first seed hung in the operating point), and the bias crossings 5.4, for about 25 CPU-minutes in all. Candidate sizes were tried by regenerating the nr branch and rerunning the DC deck (seven trials).

## Not run

- The loop, osc and model benches, and the crossings of every block but the bias.
- benches/vco_leg_mismatch.sp (band 7 with the legs' own offsets).
- Any transient of the new loop beyond benches/bias_check.sp and benches/bias_start.sp (no start-up
  sweep of en edges or supply ramps, no noise run). The Vgs over R part's noise reaches the legs
  through the nr filter as before, but the sense units at low density are noisier per unit current
  than the follower they replace, which was not measured.
- The band set was not re-weighted for the new unit current, which falls to 0.027 to 0.031 at the
  hot corners and rises to 0.047 at ss_cold.
- Wire 2 and the schematic without merged repeats for the nominal figures.

## The tuning leg fed from nr (second step of the study)

On the same copy we redrew the tuning leg as a degenerated pair whose two tails are counts of
ring-leg units on nr (160 units a tail, Rt 240 Ohm x rscale between the two sources), with the
reference side's gate at vddr/2 and its drain on vddr. At vctrl = vddr/2 the leg carries exactly
one tail, so its mid-window current follows the nr unit like the other legs. The lumped devices
use the compact form, one instance with an offset of 15 mV over the square root of its unit count.
Two mixes with a plain degenerated device beside the pair were also drawn. Figures come from the
held-foot ring tables and DC leg sweeps at seven vctrl levels, nominal devices, wire 1.
"Headroom used" is the share of the way from mid to the window's end that a band needs to hold, at
one end of -40 to 125 C, the frequency it had at mid at the other end. It must stay below 1.

| tuning leg | band 0 ratio, 125 C / -40 C | band 15 ratio | worst headroom used, band 0 / lock band / band 15 | lock band Kv/f at tt and at ss_hot |
|---|---|---|---|---|
| as drawn | 1.18 to 1.26 | 0.95 to 0.98 | 1.05 to 1.31 / at most 0.95 / at most 0.92 | 0.72 / 0.67 |
| pair | 1.00 to 1.015 | 0.89 to 0.91 | at most 0.08 / at most 0.74 / 1.23 to 1.78 | 0.96 / 0.76 |
| pair and a 700-fin device | 1.11 to 1.17 | 0.93 to 0.95 | at most 0.72 / at most 0.45 / up to 1.19 | 0.92 / 0.73 |
| pair and a 1008-fin device | 1.16 to 1.23 | 0.94 to 0.97 | up to 1.03 / at most 0.71 / at most 0.95 | 0.87 / 0.75 |
| pair, nr falling 27% instead of 35% (trial on the tables) | 1.09 to 1.10 | 0.96 to 0.98 | 0.41 to 0.61 everywhere | 0.96 / 0.79 |

The ring speeds up hot far more at band 0's current than at band 15's, so band 0 wants its current
to fall to about 0.65 of its cold value and band 15 to about 0.77. The nr feed above falls to 0.60
to 0.72, a fall chosen while band 15 still carried the drawn tuning leg, whose current rises hot.
With the pair, a tuning leg alone only moves the drift between band 0 and band 15. The pair with an
nr unit that falls 27% from -40 to 125 C at tt meets the headroom everywhere on the tables, but
that change belongs in the bias and was not drawn.

The pair brings three problems that any adoption must solve:

- vref follows the ring supply, so the supply sensitivity goes from +0.048 to -0.235. The 10 mV of
  50 MHz ripple then modulates the frequency by about 0.34%. A filter on vref left it unsettled in
  the benches' read windows (a free ring 7% off), so vref needs a quiet mid-rail source of its own,
  which is a new vco port.
- The pair's slope falls about 30% from cold to hot, and Kv/f at the lock band reaches 1.55 /V at
  -40 C, where the trim's code nears its floor.
- The tails draw about 0.6 mA more from the ring supply at tt, and two benches (the tuning-slope
  deck and the model bench's leg sweep, which ties vddr to the foot) must change first.

Not run on the tuning-leg copies: the osc, loop, model and noise benches, mismatch seeds, and the
start from bias enable. Band 0 at ff_passive_high and 125 C lies outside the held rings' range and
was not read.
