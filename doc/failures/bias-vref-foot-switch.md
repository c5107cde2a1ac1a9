# bias: vref more than 5 mV above vdd/2 at ss_passive_low

## Seen

The bias crossings read vref 5.18 mV above vdd/2 at ss_passive_low (125 C) against 5 mV, and 3.2 to 4.1 mV at the other seven corners (`python3 -m komring.crossings --blocks bias`, schematic, wire 1).

## Cause

Nvb_sw, the 64-fin switch at the divider's foot, is about 116 Ohm at ss_passive_low and at ss_hot (82 Ohm at tt), in series with Rvb. Against 2 x 4 kOhm at rscale 0.8 this lifts the divider's middle by 4.7 mV, and the leakage into vref through Rvf adds about 0.45 mV.

## Fix

Nvb_sw from 64 to 128 fins. A switch at the top as well was not tried, because it leaves the divider's middle floating with en low, which stalled the en edge at ff_cold before. vref's settling is set by the divider's 2.5 kOhm, Nvbyp and Cvref, which the switch hardly touches. The switch's leakage with en low doubles, which is most of the bias's off current at the cold corners (1 to 2 uA before).

vref less vdd/2, worst of the corner's temperature, -40 and 125 C, from the operating point of benches/bias_check.sp (schematic, wire 1). Before is the crossings run of the drawn bias in the crossings note.

| corner | 64 fins | 128 fins |
|---|---|---|
| tt | 3.89 mV | 2.28 mV |
| ss_hot | 3.84 mV | 2.27 mV |
| ff_cold | 4.10 mV | 2.36 mV |
| ss_cold | 3.84 mV | 2.27 mV |
| ff_hot | 4.10 mV | 2.36 mV |
| ff_hot_low | 3.83 mV | 2.17 mV |
| ss_passive_low | 5.18 mV | 2.83 mV |
| ff_passive_high | 3.24 mV | 2.08 mV |

At the corner's own temperature vref reads 1.74 mV at tt, 2.27 mV at ss_hot and 1.54 mV at ff_cold, against 3.16, 3.84 and 2.96 mV with 64 fins. 256 fins would give 0.84 to 1.65 mV at those three corners and ss_passive_low, at four times the leakage.

The whole bias crossings (settling, start, headroom seeds) have not been run on the 128-fin switch yet, so the settling rows and the off current are not confirmed.

The wider switch is not adopted yet. Its settling, en-edge, headroom and off-current rows were not rerun
on it (the bias crossings at eight corners were stopped before they finished), so the change is kept as
bias-vref-foot-switch.patch beside this note.
