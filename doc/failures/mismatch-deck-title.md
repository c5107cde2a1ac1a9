# mismatch: a run reported failed because of its title

## Seen

The first benches/net_charge.sp ran to the end at tt, wire 1, and wrote its data, but komring/spice.py reported it failed with exit code 0.

## Cause

The deck's title line ended in "at zero phase error". ngspice echoes the title ("Circuit: ..."), and the run check treats any output line that holds the word error as a failure.

## Fix

The title was reworded. Deck titles must not contain the word error.
