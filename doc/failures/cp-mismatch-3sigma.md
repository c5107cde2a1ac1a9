# cp: 3 sigma of up/down mismatch above 20%

## Seen

benches/cp_mismatch.sp at tt, wire 1, over 30 seeds with every transistor of bias and cp drawn read a mean of +4.3%, a sigma of 23% and 3 sigma of 69% at code 3 and vctrl at mid. The same bench read 54.6% at ss_hot and 88.3% at ff_cold, and Iu R / vdd moved by 16 to 23% (1 sigma) from seed to seed. The target is 20% at the lowest trimmed code, which is code 5 once the tuning leg is cut.

## Cause

The interface banks carried Iu/16 per one-fin lvt device, which puts every unit deep in weak inversion (gm/Id of 31 to 34 /V at tt). A 15 mV offset then moves a unit's current by about 48%, and the 16 units of a bank average it only to 12%. The ratio of up to down current carries four independent averages: the up weights against the pb bank, the nb feed against the pb bank, the nb bank, and the down weights against the nb bank.

## Fix

Every current-setting position is now a group of columns of four slvt devices in series at Iu/2 a column (two fins a column on the pmos side, one on the nmos side), so Icp = (code + 1) Iu is kept at Iu near 3.5 uA. In our model each device carries its own 15 mV, whatever its fin count, so the spread of a group falls with the number of devices it holds and with gm/Id. We measured 100 columns at 0.16 V of drain voltage (schematic): 10.0% and 11.5% sigma for the pmos and nmos column at tt, 6.6% and 8.2% at ss_hot, 13.8% and 14.9% at ff_cold.

The attempts, all at wire 1, schematic, 30 seeds unless said otherwise:

| attempt | change | 3 sigma at codes 3, 5, 7 | Iu R / vdd, 1 sigma |
|---|---|---|---|
| 1 | one-fin columns on both sides | not run, up 4.6% below down at tt (see the note on the up current) | |
| 2 | pmos columns of two fins, pb bank 8 columns, nb feed and bank 16, Rb at 4 Iu | tt: 18.5%, 17.5%, 19.8% | 6.7% at code 5 |
| 3 | cascodes and cascode replicas repeated (see the note on cascode offsets) | tt: 19.0%, 15.8%, 15.8% | 5.4% |
| 4 | pb bank 16 columns, nb feed and bank 32, Rb at 8 Iu | tt: 17.1%, 16.1%, 14.3%; ff_cold: 19.7%, 18.1%, 15.9% | 5.7% tt, 6.0% ff_cold |

Attempt 4 is the current netlist. Its runs with the rest of the bias as it now stands are below (komring/seeds.py on benches/cp_mismatch.sp, wire 1, schematic, 30 seeds).

| corner | 3 sigma at code 3 | code 5 | code 7 | mean at code 5 | Iu R / vdd at code 5, mean and 1 sigma |
|---|---|---|---|---|---|
| tt | 18.7% | 13.7% | 15.0% | +0.6% | 0.0366, 5.0% |
| ss_hot | 16.1% | 12.7% | 14.2% | +1.5% | 0.0351, 4.7% |
| ff_cold | 20.9% | 15.0% | 16.2% | -0.6% | 0.0373, 5.2% |

Code 5 is under 20% at the three corners, and code 3 reaches 20.9% at ff_cold. The 30 seeds leave about 13% of uncertainty on each sigma, as the run of attempt 4 at ff_cold (18.1% at code 5) shows. The largest remaining terms are the pump's own columns (12 a side at code 5), then the nb bank and feed. Another halving of the spread would need six- or eight-device columns, which take the pump well past 300 devices.

The spread of Iu R / vdd, about 5% at one sigma, is now almost all the servo amplifier's. With only the servo amplifier's devices drawn (tt, wire 1, 15 seeds, from a copy of the netlists) it read 5.0% alone, so the pump and its banks add little to it.

With the detector's measured full-on overlap of 25 ps (tt, wire 1) to 49 ps (ss_hot, wire 2), 3 sigma at code 5 comes to 3.4 to 6.2 ps of static phase error, so the overlap can stay as it is.
