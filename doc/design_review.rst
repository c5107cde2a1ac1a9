Design review
=============

The plan was reviewed against the specification before any circuit was drawn. The reviewers
worked concrete cases by hand (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run) and reported only faults they could show.
The plan was then fixed. A second reading of the fixed plan added cases S1 to S3. Nothing in
either review was simulated; the last column names the run or test that covers each finding now,
or says that it comes with a later part.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Bandwidth sized as the open-loop crossover: at tt, N = 16, 60 uA, 2 GHz/V, 8 kOhm and
       12 pF the crossover is 9.2 MHz but the sampled closed-loop -3 dB point is 15.2 MHz,
       over the 14 MHz row at every corner.
     - blocks bandwidth_high
     - Aim the -3 dB point at 9 MHz: crossover near 6 MHz, zero near 1.1 MHz, C1 = 18 pF,
       C2 = C1/29 (circuits/lpf.sp).
     - Comes with the model: its sampled bandwidth over N = 12 to 20 and a unit test on a known
       second-order loop. Not built yet (signoff/pending).
   * - R2
     - Foot gated by vctrl gives Kv of 6 to 50 GHz/V against about 2.8, so the trim clamps and
       the bandwidth reaches 26 to 55 MHz.
     - blocks bandwidth_high, phase_margin
     - Band legs fed from the bias (nr); vctrl drives only a source-degenerated tuning leg
       (circuits/vco.sp).
     - osc bench: kv_mid, kv_lock, kv_over_f and the local slope over the trim's secant at
       bands 0, 15 and the lock band, every corner. The trimmed code comes with the model.
   * - R3
     - Iu R from a beta multiplier moves by +34% hot and -22% cold, and by x2 at the
       passives-against-transistors crossings.
     - breaks bandwidth rows at ss_hot, ff_cold
     - The beta multiplier biases a servo that forces a ladder fraction of vdd across Rb, a
       resistor of the filter's kind (circuits/bias.sp).
     - benches/bias_check.sp at the three corners and four crossings (outside CI).
   * - R4
     - A 250 ps start leaves a slow mode whose mean over cycles 17 to 48 reads -18 ps, plus 3 to
       8 ps for each mV of preset error.
     - breaks static_phase_error
     - The loop bench finds the lock voltage on transistors with the ripple (open loop, to
       0.3 mV), starts from that state with the reference 50 ps late, and prints the drift
       between the halves of its window.
     - loop bench (drift_ps, vlock_residue_mv, vctrl_start_error_mv); unit test of offset and
       decaying tail. The 200-cycle and reversed-phase runs are outside CI and have not been run.
   * - R5
     - 15 mV per device at gm/Id of 20 to 40 /V gives 45% up/down mismatch at 3 sigma.
     - breaks static_phase_error
     - Overlap about 30 ps; every current-setting pump position of 16 repeated devices; bias
       banks repeated too.
     - benches/cp_mismatch.sp (30 seeds, tt). The 30-seed run of detector, pump and bias at
       every corner, and static_phase_error_ps, come with the corners (signoff/pending).
   * - R6
     - Short count windows miss small frequency errors, a synchroniser window reads 16 +- 1 at
       random in lock, and nothing checks that the chosen band reaches the target.
     - breaks calibration_bench, false lock
     - Reach check from the trim's counts; free-running ref and fb counters (fb Gray-coded);
       lock when their difference holds for 128 cycles, loss of lock on a move of 2.
     - Comes with the logic and its cocotb bench. Not built yet (signoff/pending).
   * - R7
     - At ff_cold band 0 spans 2.85 to 3.30 GHz, so N = 12 is reachable but fails a check at
       mid-window.
     - breaks lock_time, calibration_bench at N = 12, 20
     - An end band is judged at its hold point before cal_fail.
     - Comes with the logic. Not built yet.
   * - R8
     - Released preset switches leak 20 to 90 nA each at 125 C, a standing offset of 7 to 55 ps.
     - margin on static_phase_error
     - Stacked or T switches in vpreset; pump off-state leakage held too.
     - benches/vpreset_leak.sp and benches/cp_leak.sp at ss_hot and the fast, hot, 0.665 V
       crossing (outside CI).
   * - R9
     - At 0.665 V and 125 C one pump half leaves saturation near the window's edge.
     - margin on static_phase_error
     - Each band tunes at least three band steps, so lock stays within the middle 60% of the
       window; the pump keeps its sign and half its current beyond it.
     - benches/cp_dc.sp at ss_hot, vctrl 0.20 to 0.465 V at codes 0, 7 and 15; osc bench
       band_span_steps_min.
   * - R10
     - The tap swings from the ring's virtual ground, so a mid-rail buffer can drop edges.
     - margin, lost divider edges
     - AC-coupled, self-biased first stage in vcobuf.
     - osc bench missing_edges (band 0 low and band 15 high with the ripple, 100 ns) at every
       corner; the crossings outside CI.
   * - R11
     - Count quantisation, DAC step and 1/vdd add to +-17% of gain error.
     - margin on bandwidth rows
     - Hold taps at 37% and 63% of vdd, Kv/f of at least 0.7 /V, windows for dC of at least 20,
       vdd cancelled by the bias.
     - Comes with the model. Not built yet.
   * - R12
     - 768 cycles at 200 steps with 500 to 900 devices is 19 to 35 minutes a run.
     - margin on the 30-minute aim
     - Device budgets per block; repeated transistors merged for nominal runs (exact at zero
       mismatch); faults aimed at short benches.
     - CI prints the CPU and wall minutes of every bench run. A tt loop bench took 35 to 36
       CPU-minutes on a shared machine, 21 of them in the closed loop, so the 30-minute line is
       not held, and the two-run form is not built (signoff/pending).
   * - S1
     - In lock the fb Gray count changes about when the reference domain samples it, so with
       16 ps of ripple-driven edge motion the sampled difference moves every few cycles and
       lock is never declared.
     - breaks lock detection
     - Capture the Gray count on the falling edge of ref, half a period from the fb edge in lock.
     - Comes with the logic: the rule stands in signoff/pending, and its bench needs tree delay
       and edge jitter. Not built yet.
   * - S2
     - A write of m in lock moves vctrl outside the window while the count difference moves by
       at most 1, so loss of lock is never seen and the bandwidth can fall below 6 MHz.
     - breaks bandwidth_low after a retune
     - Any write to m clears lock and restarts at the band search, with the dividers held in
       reset while the new m loads.
     - Comes with the logic: the rule stands in signoff/pending. Not built yet.
   * - S3
     - Single-device band legs at 15 mV sigma make the 7-to-8 step 2.7 units at 3 sigma, so a
       target between bands 7 and 8 can fail the reach check on both.
     - breaks calibration_bench under mismatch
     - None yet. The band legs are single two-device stacks scaled by fins, so the case holds
       as found; repeated legs cost CPU in every loop run.
     - Open: listed in signoff/pending (vco-leg-mismatch).
