# loop: bench over its CPU budget

## Seen

In the CI run of commit 7c1ce56 the loop bench took 44.3 to 50.6 CPU-minutes a setting against
its budget of 40 (43.5 to 49.8 in the run of 9b3f0ed). The 30 drawn pump seeds of the mismatch
part took 10.9 at tt, 10.3 to 10.8 at ff_cold and 6.3 to 6.7 at ss_hot. Every seed started Newton
from the nominal pump's operating point as a .nodeset, with source stepping and then gmin
stepping behind it.

## Cause

The nodeset start suits only the cold corner. At tt Newton from the nodeset failed on every drawn
seed, and ngspice then went through its own dynamic gmin stepping before it solved, which costs
more than source stepping alone. At ff_cold source stepping fails on the drawn pump, and the
nodeset is what solves it.

## Attempt

komring/mismatch.py now names the three ways of finding a seed's operating point (nodeset, source,
gmin) and tries them in an order set by the corner's temperature: below 0 C nodeset, gmin, source,
otherwise source, nodeset, gmin. The nominal pump run has no nodeset, so at ff_cold it starts with
gmin stepping. `python3 -m komring.mismatch --only pump --order ...` runs the nominal pump and the
30 seeds alone and prints the CPU time of each attempt and the count of seeds that each one solved.
Runs on the schematic at wire 1, one ngspice at a time on a machine shared with other jobs:

| corner | code, vctrl | order | seeds solved by | CPU-minutes, nominal and 30 seeds | offset, 3 sigma |
|---|---|---|---|---|---|
| tt | 7, 0.3493 V | nodeset first | nodeset 30 (every one through gmin stepping) | 11.47 | 12.94 ps |
| tt | 7, 0.3493 V | source first | source 30 | 7.58 | 12.94 ps |
| ff_cold | 6, 0.3667 V | nodeset first | nodeset 30 | 12.46, of which 0.90 the nominal's failed source stepping | 11.54 ps |
| ff_cold | 6, 0.3667 V | source first | stopped after 8 seeds, source stepping failed on the nominal and on all 8 | about 25 s of wall time lost a seed | not read |
| ss_hot | 7, 0.35 V | source first | source 30 | 6.64 | 16.52 ps |
| ss_hot | 7, 0.35 V | nodeset first, seeds 1 to 10 only | nodeset 10 (one through gmin stepping) | 2.18 (12.8 s a seed against 12.9 s source first) | not compared |

The figures agree between orders wherever both ran all 30 seeds, so both found the same operating
points. At ss_hot the two orders cost the same. The ff_cold rows ran nodeset, source, gmin, and
the order now set for that corner differs only in the nominal run, which starts with gmin stepping
and so skips the 0.90 CPU-minutes of failed source stepping. The new orders take about 3.9
CPU-minutes off the pump seeds at tt and 0.9 at ff_cold. Scaled to the CI run of 7c1ce56 that
brings tt from 50.6 to about 47 CPU-minutes, so the loop bench stays over 40 at every setting and
the row stays open. The closed loop itself (24.9 to 28.3 CPU-minutes) is most of the rest.

## Later

With the bias, pump and ring written in compact form, the seed runs of the pump and the legs
solve a far smaller netlist. In the CI run of commit df0276d the loop bench took 35.8 to 38.7
CPU-minutes a run at the six settings, within its 40, with the held start of nr and its short
free run included.
