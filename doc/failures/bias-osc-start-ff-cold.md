# Oscillator grid: ff_cold at wire 1 stops in the first 2 ns

## Seen

The oscillator grid (32 rings with their buffers on one bias, 2.9 ps step) stopped at ff_cold, wire 1, with "Timestep too small" and every node NaN, at 0.99 ns with the first loop's deck and at 1.97 ns once the bias had its own enable edge. ngspice named xbias.enb, then bias_en, which are only the first nodes of the node list. Wire 2 ran. The last accepted points showed divclk of several buffers without a divider swinging 0.5 V within one 2.3 to 2.9 ps step and overshooting vdd by 26 mV.

## Cause

In the grid only the two edge points load divclk with div2. Every other divclk carried its 0.15 fF wire load alone, so its four-fin driver switched it in well under a picosecond at ff_cold, and Newton lost the step on that edge whenever several buffers switched together (while their AC-coupled inputs settle, and once the rings run). At wire 2 the load is twice as large, which was enough. Adding 1 fF to every divclk let the first loop's deck run its first 10 ns.

## Fix

Every divclk without a divider now carries the div2 clock pin as a 0.15 fF capacitor (0.13 fF rising and 0.18 fF falling at tt, from the charge a running div2 draws on its clock edges), so each buffer sees its next stage. The bias's en now reaches it through 100 Ohm with a 500 ps edge after the supply ramp, the ring's en through 100 Ohm, and Cnr starts at the bias's settled nr level (an operating point of the bias alone) with the bypass open, because the filter needs a few hundred ns to charge. The grid's first 10 ns then ran at ff_cold (wire 1 and 2), tt and ss_hot (wire 1), 3.1 to 4.2 CPU minutes each. The whole oscillator bench then completed at ff_cold, wire 1, in 19.3 CPU minutes, with no missing divider edge. That is over the bench's 15-minute budget. The osc bench was not rerun at the other five corner and wire settings.
