# vpreset: released supply current read from a ringing transient

## Seen

The first settling testbench read the supply current 100 ns after release. At tt it gave -203 nA, and it gave +383 nA at ff_cold (wire 1), while a DC operating point of the same state gives 27 nA and 6 nA.

## Cause

With trap the stiff hold and bus nodes keep ringing after the release edge, alternating by about 0.5 uA from one step to the next, so a single sample of i(vdd) is meaningless.

## Fix

The released current is now read only from the operating point in benches/vpreset_leak.sp (supply_na). The settling testbench reports the vc1 step at release instead, which comes from the 18 pF node and does not ring.
