# Band set over temperature and the bias's spread

The ring's legs take their current from nr, and nr now falls with temperature. At a fixed code
the ring runs about 45 to 60% faster at 125 C than at -40 C at band 0 and 20 to 35% faster at
band 15, so a leg unit that follows vdd over R lets a part locked cold leave its control window
as the die warms. The redrawn bias and oscillator cancel most of that, and the band set then
covers 3.0 to 5.0 GHz at the five signed-off corners with the bias's and legs' 3-sigma spread.

## Bias: the nr feed

One pmos diode (Nrp, 160 one-fin slvt units) carries two currents, and the feed Nrf copies it
into the 160-unit nr bank, one feed unit a bank unit.

- A Vgs over R part carries about three quarters of it. 256 one-fin slvt sense units (Nca) run in
  weak inversion at about Iu/10 each, so their Vgs falls with temperature and is larger at ss. The
  follower Ncf (128 units) holds that Vgs across Rc (407 Ohm x rscale), and Ncs (24 units of the
  diode's 160) feeds the sense units from the diode.
- A vdd over R part carries the rest: Nrout (48 one-fin slvt units) on the servo's og drives Rbr
  (1.65 kOhm x rscale). It also starts the sense loop, whose other rest state is at zero current,
  because Ncs copies the diode that Nrout's current already flows through.

The pump banks are not touched, so Iu R / vdd of the pump stays a resistor ratio.

| corner | leg unit at -40 C | at 125 C | ratio |
|---|---|---|---|
| tt (0.70 V, x1.0) | 3.82 uA | 2.76 uA | 0.72 |
| ss (0.665 V, x1.2) | 3.13 uA | 2.29 uA | 0.73 |
| ff (0.735 V, x0.8) | 4.89 uA | 3.56 uA | 0.73 |

These are operating points of the bias with one ring-leg unit at 0.3 V as its load (schematic,
wire 1, no mismatch). The followers keep 143 mV (Nrout) and 171 mV (Ncf) of drain-source voltage
at ss_cold, nominal.

## Bias: vref

vref is vdd/2 from a 5 kOhm over 5 kOhm divider, switched at its foot by en, through 8 MOhm and
10 pF (a pole near 2 kHz), with a bypass switch on byp that closes with the nr bypass. The
divider's 2.5 kOhm charges the capacitor in about 25 ns through the bypass. vref sits 2.5 to 3.4 mV
above vdd/2 at tt, ss and ff from -40 to 125 C, from the 64-fin switch. It is never taken from
vddr, so the ripple on the ring supply does not reach the pair's reference.

A first draw switched the divider at both ends. With en low its middle then floated on leakage,
and the en edge stalled the time step of the model bench's bias start at ff_cold. Switched at the
foot alone, the middle rises to vdd with en low and the start runs.

## Oscillator: legs and the tuning pair

Every leg is a count of ring-leg units (the nr bank's two-device stack, two fins a device):

| leg | units |
|---|---|
| base | 196 |
| band bits b0 to b3 | 62, 124, 248, 496 |
| tuning pair, each tail | 160 |

The tuning leg is a degenerated pair. Nt (1120 fins, slvt) has vctrl on its gate and its drain on
the foot. Ntr (1120 fins, slvt) has vref on its gate and drains to vddr, outside the ring. Rt
(360 Ohm x rscale) joins their sources, each of which has a tail of 160 units on nr. At vctrl =
vref the foot takes one tail, so the tuning leg's share follows the nr unit over temperature
with the other legs. The reference side's current does not pass through the ring, which the
benches that read the ring's current take into account.

Rt sits at 360 Ohm x rscale so that the trimmed code lands within 3 to 15 over N = 12 to 20 at
every corner. The pair's own 2/gm (about 100 Ohm at tt, more at ss_hot) adds to it. Rt does not
dominate 2/gm by a wide margin, because the tails can't grow: at vctrl = vref the foot takes a
whole tail, which must stay inside band 0's current. A lower Rt raises Kv/f toward the budget's
0.7 /V at ss_hot but takes ff_cold's code at N = 12 below 3, unless the trim target rises with it
(signoff/pending, kv-floor).

## How the sizes were reached

Each step below was run with `python3 -m komring.bench osc --corner C` (schematic, wire 1, the
bias's and legs' 30 seeds) and `python3 -m komring.model_bench --corner C`.

| step | base, bits, Rt | what it gave |
|---|---|---|
| 1 | 228, 56 to 448, 270 Ohm | range_low_3sigma 2.92 GHz at ff_hot, range_high_3sigma 5.40 at ss_cold, warm-up vctrl inside the window at tt, ss_cold, ff_hot and ff_cold; the model bench's bias start stalled at ff_cold (the divider switched at both ends) |
| 2 | 212, 56 to 448, 270 Ohm | 2.86 GHz at ff_hot, 5.36 at ss_cold; trimmed code 2 at ff_cold, N = 12 |
| 3 | 196, 56 to 448, 360 Ohm | codes 3 to 6 at ff_cold and 6 to 14 at ss_hot; range_high_3sigma 4.93 GHz at ss_hot, missed |
| 4 | 196, 62 to 496, 360 Ohm | the drawn set: every range row met at the five corners |

Step 4 gave, at wire 1:

| corner | fmin_3sigma_ghz | fmax_3sigma_ghz | overlap_pct | warm-up vctrl, cold and hot (V) | Kv/f at the lock band (/V) |
|---|---|---|---|---|---|
| tt | 2.09 | 6.34 | 7.8 | 0.353, 0.341 | 0.75 |
| ss_hot | 2.03 | 5.17 | 6.3 | 0.269, 0.284 | 0.58 |
| ff_cold | 2.27 | 7.72 | 9.3 | 0.355, 0.309 | 0.92 |
| ss_cold | 1.61 | 5.55 | 8.7 | 0.269, 0.284 | 0.67 |
| ff_hot | 2.85 | 7.25 | 7.6 | 0.461, 0.404 | 0.98 |

The common spread of band 0 over the seeds is 5.2 to 5.5% at 1 sigma and of band 15 3.2 to 3.3%.
The datasheet gives the figures of the CI run, which are the ones signoff judges.
