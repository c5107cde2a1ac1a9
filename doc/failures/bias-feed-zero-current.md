# bias: nb and nr feeds stuck at zero current

## Seen

The first netlist gave pb_bank_ua = 3.48 but nb_bank_ua = -0.03 and nr_bank_ua = -0.11 in benches/bias_check.sp at tt, wire 1. The servo and the pb bank were right, and both feeds carried nothing.

## Cause

The feed cascodes take their gate from a replica stack whose sink is gated by nb. With nb at zero the sink is off, the cascode gate rises to vdd, the feeds stay off and nb stays at zero. That state is stable, and the transient found it.

## Fix

A 20 MOhm resistor from the cascode gate node gc to enb pulls gc low whenever en is high, so the feeds start by themselves. It adds about 15 nA to the 220 nA replica current, a few mV on gc. With en low it holds gc at vdd, which also stacks the feed cascodes off.
