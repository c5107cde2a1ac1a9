# vco: no operating point with the ring held at full supply

## Seen

The first edge-count testbench (benches/vcobuf_edges.sp, tt, wire 1) stopped before the transient with "Timestep too small; initial timepoint: trouble with node nr", and every node voltage read nan. Direct Newton, dynamic and true gmin stepping and source stepping all failed whenever en was low at full supply. With vddr driven by a sine source even source stepping failed, and with a plain DC source it passed only by source stepping.

## Cause

With en low the ring is static and the foot legs sit at zero current with vg near vss, so most foot and leg nodes are held only by leakage. Newton from the all-zero guess does not reach that state with the BSIM-CMG devices. Removing the foot, the rail capacitor or the tuning leg, or changing fin counts, did not help, so no single element is at fault.

## Fix

Every vco and vcobuf testbench ramps vdd and vddr from zero over 300 ps. The operating point is then taken at zero supply and converges by dynamic gmin stepping, and the held state is reached in the transient.
