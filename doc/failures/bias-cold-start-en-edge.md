# bias: cold start stalls on the en edge at ss_cold

## Seen

benches/bias_start.sp, which ramps the supply with en low and then raises en, stopped with "Timestep too small ... trouble with node en" 50 to 70 ps into a 100 ps en edge (wire 1, 20 ps maximum step). With the ladder scaled to 100 kOhm and a 40-fin switch it stopped at ss_cold and ff_cold, and with the ladder at 1 MOhm and its four-fin switch at ss_cold alone.

## Cause

With en low the ladder switch is open and the ladder's foot floats up to vdd through 1 MOhm. When the switch closes, the foot node, which carries only its wire load and a drain, falls by most of vdd within one step, and Newton fails in the kit models around it.

## Fix

The ladder stays at 1 MOhm with its four-fin switch, and the bench raises en in 500 ps through 1 kOhm, which stands for a weak driver. It then starts cold at ss_cold, ff_cold, tt and ss_hot. The oscillator grid raises the bias's en the same way. A faster edge needs a step near 5 ps, which costs about four times the CPU time of this bench.
