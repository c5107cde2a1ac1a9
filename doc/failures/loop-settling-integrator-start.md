# loop: the slow tail of the ff_cold lock run

## Seen

At ff_cold the lock run's edge error settles within 1 ps of the read window's mean only after 45 cycles (tt 10, ss_hot 11), against 16. Its mean over each ripple period climbs to about 9 ps by cycles 16 to 20 and then falls by about 0.6 ps every 5 cycles.

## Runs

The lock run of the loop bench was rebuilt from the bench's own functions (band search, trim, lock_start, loop_run), at ff_cold, wire 1, 10 mV ripple, schematic: band 3, code 6, lock voltage 0.36056 V. benches/loop.sp now has a parameter vc1_offset, which starts vc1 (hold and initial condition) that far from vstart while vctrl starts at vstart. Each run took about 14.5 CPU-minutes.

| vc1 start less vlock | -0.05 mV | +0.05 mV | +0.17 mV |
|---|---|---|---|
| settling_cycles | 45 | 45 | 10 |
| mean_edge_error_ps | 7.88 | 7.09 | 6.20 |
| drift_ps | -1.91 | -1.23 | -0.30 |
| lock_error_ps | 13.13 | 11.69 | 10.04 |
| supply_jitter_pp_ps | 0.65 | 0.63 | 0.62 |
| ref_spur_dbc | -60.8 | -61.7 | -62.5 |
| nr_move_uv | 0.099 | 0.087 | 0.075 |
| mean edge error, cycles 1 to 5 | -2.56 ps | -3.06 ps | -3.62 ps |
| cycles 16 to 20 | 9.50 ps | 8.06 ps | 6.28 ps |
| cycles 41 to 45 | 6.40 ps | 6.03 ps | 5.74 ps |

## Cause

The tail follows the integrator's start. Over the ±0.05 mV runs, 0.1 mV more on vc1 lowers the peak by 1.4 ps and the tail's fall over the last 25 cycles by about 1 ps. In every run the mean of vctrl over a ripple period settles at 0.3607 to 0.3608 V, 0.15 to 0.18 mV above the lock voltage of the open-loop search, whatever vc1 started at. The closed loop therefore runs the ring at a higher mean vctrl than the held-vctrl search, and C1 must be walked there through R, which is the slow mode near R C1. With vc1 started 0.17 mV above vlock the run settles in 10 cycles.

Why the closed loop needs the higher mean is not established. The pump's pulses on vctrl and the tuning curve's bend are the likely reason, because a held vctrl has neither.

## Fix

None adopted yet. The 0.17 mV comes from these runs at ff_cold alone, and the bench has no way to know it at another corner without a closed-loop run of its own. The loop bench was not rerun with a changed start.
