# cp: down current 15% above up at tt

## Seen

The first cascode bias gave a down current 12 to 19% above the up current across the window at every code in benches/cp_dc.sp at tt, wire 1. The down current also rose steadily with vctrl.

## Cause

vcn sat at 0.61 V instead of about 0.33 V. The device feeding the down replica had twelve fins where it should have matched the one-fin top unit of the up replica, so the replica ran at twelve times its current. The down weights then sat at 0.32 V of drain voltage against 0.21 V in the nb bank, and these short devices gain about 1% per 10 mV of drain voltage.

## Fix

The feed of the down replica now matches the up replica's unit, which brought the two currents within 3% at tt. The drops were later moved to resistor dividers from vdd for the seed loop (see the note on the seed loop spread from the cascode bias replica), and the two dividers were set for the least mismatch over tt, ss_hot, ff_cold and ss_cold.
