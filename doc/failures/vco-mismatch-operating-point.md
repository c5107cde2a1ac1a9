# vco: band-step mismatch deck found no operating point

## Seen

A first version of the band 7 to 8 mismatch deck put 30 drawn copies of bias and vco in one netlist, with the ring on vdd and en low, so that one operating point would give every seed. At tt it was still in dynamic gmin stepping after 10 CPU-minutes, with "singular matrix" warnings at ring1 of several copies, and it was stopped.

## Cause

The held ring at full supply has no operating point that Newton reaches from zero (the note on the held operating point), and 30 copies of the bias, each needing gmin stepping, made each step slow.

## Fix

benches/vco_leg_mismatch.sp holds one copy. The seed comes from the header of each run (komring/leg_mismatch.py writes seeds 1 to 30), the ring supply is held at the foot level so the ring carries nothing, and the operating point is found by source stepping alone.

With the bias's vref branch in place, source stepping alone can fail on a seed ("timestep too small"). komring/leg_mismatch.py therefore runs such a seed again with gmin stepping (source_stepping=0), as komring/mismatch.py does, prints which attempt solved each seed and writes it to solved_by in the seed's folder. A seed that neither attempt solves stops the run. In the 30-seed runs (`python3 -m komring.leg_mismatch --corner tt` and `--corner ss_hot`, schematic, wire 1) every seed at tt solved by source stepping, and at ss_hot seed 16 needed gmin stepping for band 8 ("timestep too small; trouble with node vdd"). On seed 17 at tt the two attempts give the same currents within 1 uA of 2750 uA.
