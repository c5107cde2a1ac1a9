# bias: nr off device starves the ring legs at hot

## Seen

With the nr filter in place (1 MOhm, 20 pF) and an 8-fin lvt device holding nr at vss when off, the bias operating point at ss_hot (wire 1, bias with one ring-leg unit as load) read 18 mV across the filter resistor and 1.98 uA in the leg unit instead of about 2.6 uA. A stack of two one-fin rvt devices cut the drop to 0.15 mV, but then the operating point at ss_cold failed outright (every node NaN from the first Newton step, "Transient op failed" at node en). A stack of two one-fin lvt devices still dropped 1.0 mV at ss_hot and 1.6 mV at ff_hot_low.

## Cause

The off device sits on the filtered side of the resistor, so its off-state leakage flows through 1.2 MOhm at hot and lowers the gate line of every ring leg. The rvt model fails to evaluate at ss_cold from the solver's first guess.

## Fix

nr has no off device. With en low, Cnr empties through the bypass switch, which the logic closes while the bias is off, or through the resistor into the bank's own off device in about 30 us. The filter drop is now below 10 uV at all seven corners and crossings, and every operating point solves.
