# bias: Nrout's headroom at -3 sigma at ss_cold

## Seen

benches/bias_headroom.sp over seeds 1 to 30 of every bias device's mismatch at ss_cold (netlist as written, wire 1) gave:

| follower | vds mean | sigma | mean less 3 sigma | nominal |
|---|---|---|---|---|
| Nrout | 144.5 mV | 18.5 mV | 89.1 mV | 143.0 mV |
| Ncf | 170.8 mV | 3.5 mV | 160.3 mV | 170.7 mV |

The limit is 100 mV. Every seed left the bias on.

## Cause

Nrout copies the servo's output device, so xr follows x. Over the same seeds x has a sigma of 17.1 mV and xr 16.9 mV, while pr, into which both followers drain, moves by 1.9 mV. The spread is the servo's own offset, which the nr feed cannot reduce. Ncf's source (ca) is set by the sense units and does not follow x. At 48 units Nrout runs at about 2.3 uA a fin against the output device's 0.7, which puts xr only 44 mV under x at ss_cold.

## Proposed change

Nrout from 48 to 24 units, and Rbr from 1.65 to 1.35 kOhm x rscale to keep Nrout's current at tt (137.1 against 138.2 uA), in bias-nrout-headroom-mismatch.patch. circuits/bias.sp was not changed. xr then sits 83 mV under x at ss_cold and 94 mV at tt. On copies of the netlist:

| Nrout, Rbr | Nrout vds mean, sigma | mean less 3 sigma | leg unit at tt |
|---|---|---|---|
| 48 units, 1.65 kOhm (drawn) | 144.5 mV, 18.5 mV | 89.1 mV | 3.440 uA |
| 32 units, 1.48 kOhm | 165.3 mV, 17.6 mV | 112.6 mV | 3.439 uA |
| 24 units, 1.35 kOhm | 182.9 mV, 16.6 mV | 132.9 mV | 3.432 uA |

Ncf keeps 160.0 mV at -3 sigma with 24 units. With this change and Cvref at 5 pF, the bias crossings at all eight corners on a copy put the leg unit's ratio between 125 and -40 C at 0.691 to 0.745 (0.700 to 0.760 drawn), and the leg unit moved by -2.7% (ss_passive_low) to +1.3% (ff_passive_high). The osc bench was not run with the change, so the bands' shift is inferred from the unit alone.

The copies' seed runs found no operating point at one seed each (seed 4 with 32 units, seed 17 with 24) until Newton was skipped for gmin stepping, so benches/bias_headroom.sp now starts with gmin stepping. The drawn bias gives the same figures either way (89.14 against 89.10 mV).
