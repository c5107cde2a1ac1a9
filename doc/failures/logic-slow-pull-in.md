# logic: lock claimed during a slow pull-in from hold_hi

## Seen

The cocotb case slow_start (the hand-written tt fit with passives 20% up, Iu 25% down, 20% less
oscillator gain, and the 4 GHz target low in band 8) asserted lock 512 ns after the release from
hold_hi. The model's edge error was still -110 ps then, and 21 to 23 reference edges with lock
asserted had an error of 100 ps or more (trim target 186 at that time, code 9).

## Cause

The pull-in from hold_hi overshot to -1.8 ns and decayed with a time constant near 180 ns without
ever slipping a cycle. The difference of the reference and fb counts therefore never moved, and
128 cycles after the release it qualified lock. The count detector sees cycle slips, not phase
inside a cycle.

## Fix

The lock detector starts qualifying only after an acquisition wait of 100 cycles (register
acquire_cycles), as the lock-time budget already allows 0.4 us for acquisition. Lock now comes
908 ns after the release, when the model's edge error in the same case is -25 ps, and every case
of the bench passes (python3 -m komring.logic, hand-written tt fit, trim target 163).
