# vco: range not covered at three crossings

## Seen

The crossing runs of the oscillator benches (schematic, wire 1, the benches' own bias of 3.5 uA x (vdd/0.7)/rscale a unit) left part of 3.0 to 5.0 GHz out of reach. benches/vcobuf_edges.sp counts tap edges over 100 ns with the ripple on the ring supply:

| corner | band 0 at 0.20 V | band 15 at vdd - 0.20 V |
|---|---|---|
| tt | 2.37 GHz | 6.05 GHz |
| ss_cold | 1.65 GHz | 4.63 GHz |
| ff_hot_low | 3.53 GHz | 7.71 GHz |
| ss_passive_low | 3.33 GHz | 7.43 GHz |
| ff_passive_high | 1.79 GHz | 5.05 GHz |

So at ss_cold the top band stops 7% under 5.0 GHz, and at ff_hot_low and ss_passive_low the bottom band starts 11 to 18% above 3.0 GHz. ff_passive_high reaches 5.0 GHz with 1% to spare. The bias as drawn gives the legs 9% less current than this bench at ss_cold, which makes that miss larger, and 13% less at ss_passive_low, which may bring band 0 there down to about 3.0 GHz (see the note on the ring-leg unit current at the slow crossings). At ff_hot_low and ff_passive_high the two agree within 3%. The osc bench, with the bias as drawn, was not run at the crossings.

## Cause

The leg currents follow Iu, which is vdd over a resistor, so they rise by 25% when the resistors sit 20% low and fall by 17% when they sit 20% high. At the same Iu the ring runs faster hot than cold (band 0 at 0.20 V reads 1.65 GHz at ss_cold here and 2.61 GHz at ss_hot in the osc bench of the CI run of commit 9b3f0ed, with the same models, supply and resistors). The signed-off corners pair the two so that they cancel (high resistors with 125 C at ss_hot, low resistors with -40 C at ff_cold), and the osc bench reads 2.61 to 5.89 GHz and 2.79 to 7.59 GHz there. The crossings pair them so that they add: cold with high resistors is slow at every band, and hot with low resistors is fast at every band.

## Fix

None yet, since the circuits were not changed in these runs. The band set as a whole must move by about 8% up at ss_cold and 15% down at ff_hot_low, while each corner's own span (2.2 to 2.8 times) is already wide enough. Two ways are open: a bias unit that falls with temperature, so that it cancels the ring's own rise, or a fifth band bit with a lighter base leg. The cases stay listed in the pending file until one of them is drawn and the osc bench has been run at these crossings.

## The osc bench with the bias as drawn

The locked limits now hold the range rows at two of these crossings, ss_cold and ff_hot (ff models,
0.735 V, 125 C, passives x0.8), so the osc bench runs there in every signoff run. We also ran it at
ss_passive_low outside signoff. All three runs are on the schematic at wire 1 with nr held at the
bias's own operating point.

| corner | run | band 0 at 0.20 V | band 15 at vdd - 0.20 V | least overlap | CPU minutes |
|---|---|---|---|---|---|
| ss_cold | `signoff sim signoff/komring.toml osc --corner ss_cold` | 1.572 GHz | 4.360 GHz | 11.12% | 7.5 |
| ff_hot | `signoff sim signoff/komring.toml osc --corner ff_hot` | 3.852 GHz | 8.540 GHz | 8.58% | 7.8 |
| ss_passive_low | `python3 -m komring.bench osc --corner ss_passive_low` | 3.077 GHz | 6.918 GHz | 8.88% | 8.4 |

With the bias as drawn, band 15 at ss_cold stops 13% under 5.0 GHz, and band 0 starts 28% over
3.0 GHz at ff_hot and 2.6% over at ss_passive_low. At wire 2 the ff_hot figures moved by under
0.05%, and the ss_cold overlap read 11.12% again. The overlap holds at all three.

The nr diode and feed then went to 44 fins (failure note on the ring-leg unit current at the slow
crossings), which gives the legs 12% more current at ss_passive_low. The same run there now reads
band 0 at 3.279 GHz, band 15 at 7.324 GHz and an overlap of 7.79% (8.3 CPU-minutes), so that miss
grew to 9.3%.

In the CI run of commit b3751a5, with the 44-fin diode and feed, the osc bench read band 0 at
1.630 GHz and band 15 at 4.515 GHz at ss_cold, and 3.958 and 8.748 GHz at ff_hot (wire 1), with
overlaps of 10.45 and 8.11%.
