# vcobuf: the ripple run's trim deck stopped on the gate's first enable

## Seen

`make ripple` (loop bench at ff_cold, wire 1, 50 mV of 50 MHz ripple on vddr) stopped in its trim deck, the oscillator grid of the two hold-tap rings of band 3, at 1.79 ns with "Timestep too small ... trouble with node en". ngspice named en, whose edge ends at 1.52 ns. The band search before it had run.

## Cause

The deck alone stopped the same way. Cut at 4 ns, it was run over maximum steps of 2.2 to 3.2 ps and ripple amplitudes of -50 to +60 mV (sine from zero at 0 s). It stalled in 11 of 59 runs, always 1.70 to 1.79 ns into the run, with 30, 50 and 60 mV and with -50 mV, and never with 10 or 20 mV. The node named was en or bias_en, neither of which moved much. Every other change tried let the 50 mV, 2.9 ps run through (1 kOhm on en, ripple at 40 mV, one ring alone, nr and vref held by sources), but a change alone moves the stall rather than removing it (with 1 kOhm on en, 30 mV then stalled).

The last accepted points show the stall in the output gate of a buffer. The grid ties clk_en high from the start, so the synchroniser sits near mid-rail while the ring is held and the gate's latch first sets a few ring cycles after en. When enable rises, Nne (16 fins) empties stack, which Nps has held at vdd and which carries only its 0.15 fF wire load. stack fell by 0.44 V in one 2.9 ps step at the stall, and by 0.57 V at a later stall with clk_en raised at 2.5 ns instead. The ripple only moves the ring's edges against the step grid. It is the same kind of sub-picosecond edge that the NAND order note met on this node from the other side.

## Fix

1 fF x cscale from stack to vss (circuits/vcobuf.sp), which slows that edge to a few ps. The same 59 runs with the capacitor all passed. Raising clk_en 1 ns after en in the grid, as the loop deck does, was tried as a deck fix and left 1 stall in 35 runs (3.1 ps, -50 mV, at 2.92 ns, on the same node), so it was not kept.

While the gate is open Nne holds stack near vss, so the capacitor hardly loads clkout's edges. benches/vcobuf_edges.sp and the osc bench were not run again with it.

With the capacitor, `make ripple` ran whole (loop bench, ff_cold, wire 1, 50 mV, schematic, 25.5 CPU-minutes, 13.2 of them the lock run). It read supply_jitter_pp_ps 2.75, ref_spur_dbc -50.3, lock_error_ps 25.4, mean_edge_error_ps 7.17, drift_ps -0.10, settling_cycles 45, static_phase_error_ps 22.1, start_freq_error_ppm -40.8, model_error_pct 16.2 (21.3 with the gain scaled by 1.3), fout_ghz 3.99941 and power_mw 4.14, at band 3, code 6, vlock 0.3613 V.
