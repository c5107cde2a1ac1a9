# net charge: no operating point at ff_cold with the detector's initial condition

## Seen

After the bias and pump were written in compact form, the loop bench at ff_cold, wire 1 stopped in
its net charge run (`python3 -m komring.bench loop --corner ff_cold --wire 1`, schematic). The
trim gave code 6 and the lock search 0.3395 V. Both attempts, source stepping and gmin stepping,
ended with "Transient op failed, timestep too small" at node xbias.enb.

## Cause

We reran the deck by hand with the same corner files:

| deck | result |
|---|---|
| compact netlist, code 6 | fails, both attempts |
| netlist before the compact form (merged), code 6 | fails, both attempts |
| compact netlist, code 5 or 7 | solves |
| compact netlist, code 6, more Newton iterations, gmin or source steps | fails |
| compact netlist, code 6, operating point of code 7 as .nodeset | fails |
| compact netlist, code 6, .op alone | solves |
| compact netlist, code 6, .ic on the detector dropped | solves, up and dn low at 0 s |

So the compact form is not the cause. The failure comes with the .ic that holds the detector's two
flip-flops cleared, at this one code and level. The earlier tree reached code 5 at ff_cold, or a
level where the same deck solved. The cause inside the solver was not looked into further.

## Fix

The pump decks (net charge and the pump seeds) try one more attempt after the others, with the
.ic line dropped. Every pump run now checks that up and dn start under vdd/10, so a detector that
comes up set fails the run. The ff_cold case above then solves by that attempt in 0.05
CPU-minutes, with up and dn at 25 nV and 20 nV at 0 s. The tests in tests/test_mismatch.py cover
the order of the attempts, the dropped line, a deck without one .ic line, and a detector that
starts set on either output.
