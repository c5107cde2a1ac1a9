# bias: the sense loop stays on with en low at ss_cold

## Seen

benches/bias_check.sp read an off supply current of 653 uA at ss_cold, 90 ns after en fell. A bias alone with en falling at 5 ns and read for 2 us (schematic, wire 1, one ring-leg unit as load) drew the same 653 uA to the end, with pr at 0.39 V, cg at 0.42 V and nr at 0.31 V, while og was at ground. At tt the same run fell to 0.69 uA, and at ff_hot to 25.8 uA with pr within 18 mV of vdd, so the loop was off there. The crossings do not judge the off current, and this was found in its printed figure.

## Cause

The Vgs over R loop (Nca, Ncf, Rc and the sense feed Ncs off the diode Nrp) has two rest states, and with en low only Ncg_off (one lvt fin on cg) and Npr_off (one lvt fin on pr) push it toward the one at zero current. When en falls, Nrout's share stops, but at ss_cold the loop alone still has its on state, and one fin cannot sink the sense feed's current out of cg. The loop then holds itself on, with the nr bank fed, until the supply goes.

## Fix

Ncg_off from 1 to 4 fins, now in circuits/bias.sp. On copies of the netlist at ss_cold, with the same 2 us run:

| Ncg_off | supply current 2 us after en falls |
|---|---|
| 1 fin (drawn) | 653 uA |
| 2 fins | 17 nA |
| 4 fins | 17 nA |
| 8 fins | 17 nA |
| 16 fins | 17 nA |

Two fins already turn the loop off, and four leave a margin of two. With en high the device is off. At 8 fins the leg unit moved by less than 0.01% at ff_hot and ss_hot, and with 4 fins benches/bias_start.sp at ss_cold settled exactly as drawn (leg unit within 1% by 79 ns, vref within 1 mV by 277 ns). The other corners were not run with the change, and no mismatch was drawn on it.
