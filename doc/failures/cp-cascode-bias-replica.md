# cp: down current 15% above up at tt

## Seen

The first cascode bias gave a down current 12 to 19% above the up current across the window at every code in benches/cp_dc.sp at tt, wire 1. The down current also rose steadily with vctrl.

## Cause

vcn sat at 0.61 V instead of about 0.33 V. The device feeding the down replica had twelve fins where it should have matched the one-fin top unit of the up replica, so the replica ran at twelve times its current. The down weights then sat at 0.32 V of drain voltage against 0.21 V in the nb bank, and these short devices gain about 1% per 10 mV of drain voltage.

## Fix

Both replicas were rebuilt around a resistor of the filter's kind carrying a known share of Iu, so the drop across the weights is a fraction of vdd rather than a multiple of kT/q. The up and down drops were then set (72 k and 80 k) for the least mismatch over tt, ss_hot, ff_cold and ss_cold.
