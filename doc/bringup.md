# Bring-up of the first loop

The loop was first closed on behavioural blocks (benches/bringup/, one model a block with the
transistor block's ports), then with transistor blocks swapped in. `make bringup` runs the whole
sequence (komring/bringup.py: lpf, bias, vpreset, cp, pfd, vcobuf, div2, divn, vco, one more at
each step). Every run below is `python3 -m komring.bench loop --corner tt --wire 1`, with
`--behavioural` naming the blocks still behavioural.

## Behavioural loop

All nine blocks behavioural (XSPICE flip-flops and dividers, a phase-integrating oscillator of
222 MHz a unit with 0.3 supply sensitivity, an ideal pump). This run has no hand-over between
step sizes, because the XSPICE state does not survive it.

| run | lock_error_ps | mean_edge_error_ps | drift_ps | supply_jitter_pp_ps | ref_spur_dbc |
|---|---|---|---|---|---|
| all behavioural, second try | 21.0 | 4.8 | -1.7 | 2.3 | -63.9 |

What broke on the way:
- The behavioural divider ignored rstb, so fb rose at the start of the run. The detector then
  held dn for 4 ns until the first reference edge, vctrl fell by about 70 mV, and the edge error
  grew to 370 ps before the loop pulled it back. The models of div2 and divn became resettable
  toggle-flip-flop counters, and the first divided edge then came after the reset as in the
  transistor divider.
- The remaining edge error of about 14 ps peak is the 50 MHz ripple itself: 0.3 x 10 mV / 0.7 V
  of frequency deviation integrates to that much phase at 50 MHz, which the 9 MHz loop cannot
  follow.

## Swapping in transistors

- lpf, bias and vpreset on transistors: the run was stopped by a 15-minute time limit of the
  shell before the closed loop finished, so it gave no figure. The CPU cost of the bias (92
  transistors then) showed that the loop as drawn would take about 50 minutes, which led to
  the merge of repeated transistors (komring/netlist.py, within about 5 ppm of current at zero mismatch).
- The intermediate steps from cp to vco were not run one by one. The next run had every block
  on transistors.

What broke with every block on transistors:
- The oscillator grids with several rings held by en found no operating point: every node read
  NaN after gmin and source stepping, at full supply. The supplies now ramp from zero over
  300 ps, the operating point is taken at zero supply, and en rises at 1.5 ns.
- With a maximum step of 4.9 ps, and then 3.9 ps, Newton lost the ring kick at tt (NaN, step
  collapsed to 1e-24 s). The settling part of the loop and the oscillator grids run at 2.9 ps.
- The supply ramp pulled vctrl 3.7 mV below the lock voltage through the gates on it, so the
  first 16 cycles ran slow and the edge error went from -50 ps to +28 ps. A short run now
  measures that dip, and the closed loop starts vctrl that much above vc1.
- At ff_cold the same NaN stops the grids within 2 ns even with the ramp and 2.9 ps. This is
  open (signoff/pending, ff-cold-convergence).
