# pfd: outputs fully on for only 9 ps at zero error

## Seen

After the resizing in pfd-overlap-and-skew, benches/pfd_check.sp at ff_cold, wire 1, read 20 ps of overlap at half supply, but up and dn were both above 90% of vdd for only 9 ps.

## Cause

The reset path was the NAND and one inverter. Each output edge takes about 10 ps from 50% to 90%, so a 20 ps half-supply overlap leaves little time with both pump halves fully switched.

## Fix

Two more one-fin inverters went into the reset path (44 transistors). Both outputs are now above 90% of vdd for 25 ps at tt, wire 1, and 36 ps at wire 2, with 19 ps at ff_cold, wire 1, and 49 ps at ss_hot, wire 2.
