# netlist: merged bias and ring disagreed on v(nr)

## Seen

The check in tests/test_netlist.py solves the operating point of the bias and one vco (band 8,
vctrl 0.35 V) on the netlist as written and on the merged netlist. At tt, wire 1, v(nr) read
0.3156038 V as written and 0.3154819 V merged, 0.12 mV apart, while nb and pb agreed within
1 uV. The check was kept as an expected failure.

## Cause

The merge is exact, and the gap is the operating point's own tolerance on a node behind the nr
filter's 4 MOhm resistor. Newton stops once every node moves by less than its relative tolerance
(1e-3, so 0.32 mV on nr), and at 4 MOhm that window holds up to 80 pA of unbalanced current.
Measured at tt, wire 1 (decks in build/mismatchloop/merge, one op each):

| run | as written | merged |
|---|---|---|
| vco alone, nr held at 0.3156 V, current out of nr | 81.2282 pA | 81.2282 pA |
| bias alone, v(nr) | 0.3158061 V | 0.3158063 V |
| bias and vco, v(nr) | 0.3156038 V | 0.3154819 V |
| the same with a 0 V source in series with the vco's nr, v(nr) | 0.3154816 V | 0.3154819 V |
| that run's current in Rnr, vco's nr, byp gate | 94.93, 81.06, 4.37 pA | 94.93, 81.01, 4.37 pA |

The first run as written settled with 64.4 pA in Rnr, 30 pA short of what the vco and the bypass
device draw from nr, so it stopped inside the tolerance window before the current at nr balanced.
With only a sense source added, the same netlist took another path to its operating point and
landed within 0.3 uV of the merged one.

## Fix

The check now compares the two netlists where the operating point is well posed: the vco alone
with nr held by a source (the leakage into nr, the supply and vctrl currents) and the bias alone
(nb, pb, nr and the supply current), each within 1e-4 at tt and ss_hot. Nothing in
komring/netlist.py changed. A tighter relative tolerance (1e-4) on the joined deck made the netlist
as written fail gmin and source stepping and take 127 CPU-seconds, so the joined case is not kept
as a test.

## Later

Once the repeated devices were written in compact form, the netlist as written and the merged one
hold the same devices on the same nodes, and the joined bias and ring case in tests/test_netlist.py
passes as a plain test.
