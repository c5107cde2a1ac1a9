# bias: vref short of its operating point when the nr bypass opens

## Seen

komring_seq drops nr_bypass 64 reference cycles (256 ns) after it raises bias_en. With benches/bias_start.sp opening the bypass at 256 ns, vref was still 1.0 to 2.3 mV under its operating point at three corners, and it stays there once the bypass is open, because Rvf and Cvref hold it for about 100 us. The limit is 1 mV within 400 ns of en. Schematic, wire 1, worst of the four starts (1 ns and 1 us supply ramps, 100 ps and 10 ns en edges):

| corner | vref less its operating point at the run's end, bypass opened at 256 ns | bypass opened at 320 ns |
|---|---|---|
| ss_hot | -2.32 mV | -1.13 mV |
| ss_cold | -1.47 mV | -0.51 mV, within 1 mV by 277 ns |
| ff_passive_high | -1.07 mV | -0.39 mV, within 1 mV by 259 ns |
| tt | -0.45 mV, within 1 mV by 201 ns | -0.35 mV |

The other four corners were within 1 mV by 124 to 157 ns at 256 ns. These runs and the trials below had the divider switched at both ends, as first drawn; the path that charges Cvref through Nvbyp is the same with the foot switch alone. The deck keeps 320 ns until this is fixed, and ss_hot misses there as well.

## Cause

While the bypass is closed, Cvref (10 pF x cscale) charges from the divider's 2.5 kOhm x rscale through Nvbyp, whose gate is only about 0.33 V above vref. The time constant fitted to the runs is 47 ns at ss_cold and 51 ns at ss_hot, so about 1 kOhm of it is the switch. vref rises 0.33 V and must come within 1 mV, which takes more than six time constants. A further 0.2 to 0.7 mV (the most at ss_hot) is the leakage into vref. In the operating point it flows through Rvf, and the transient reaches that level only over about 100 us.

## Fix

Cvref from 10 to 5 pF x cscale, now in circuits/bias.sp, and benches/bias_start.sp opens the bypass at the logic's 256 ns. The sizes below were tried on copies of the netlist, with the bypass opened at 256 ns and the 1 ns supply ramp (both en edges, worst shown):

| change | ss_hot | ss_cold | ff_passive_high |
|---|---|---|---|
| none | -2.32 mV, never | -1.47 mV, never | -1.07 mV, never |
| Nvbyp from 16 to 64 fins | -1.35 mV, never | -0.78 mV, 241 ns | -0.55 mV, 229 ns |
| Rvt and Rvb from 5 to 2.5 kOhm | -0.77 mV, 212 ns | -0.22 mV, 170 ns | -0.21 mV, 149 ns |
| Cvref from 10 to 5 pF | -0.72 mV, 171 ns | -0.20 mV, 141 ns | -0.23 mV, 132 ns |

The smaller divider works as well but doubles its 70 uA. With Cvref at 5 pF (and the change in the note on Nrout's headroom), `python3 -m komring.crossings --blocks bias` at all eight corners on a copy, bypass at 256 ns, put vref within 1 mV by 65 to 171 ns, with -0.18 to -0.72 mV left at the run's end. Every other bias row stayed as before, apart from the nb bank at ff_hot, which is not part of this change.

The pole of Rvf and Cvref moves from 2 to 4 kHz, so Rvf's noise on vref at 1 MHz rises by 6 dB, to about 1.4 nV/rtHz by hand. The loop and noise benches of the CI run of the commit that made this change ran with it.
