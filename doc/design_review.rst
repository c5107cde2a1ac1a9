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
     - model bench: sampled bandwidth and phase margin over N = 12 to 20 at the logic's code;
       tests/test_model.py reads -3 dB at 2.06 wn on a known second-order loop.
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
       0.02 mV), holds vctrl, vc1, nr and vref there until the ripple's zero crossing before the
       first divided edge, starts with the reference 10 ps late, and prints the drift between the
       halves of its window and the settling of the edge error.
     - loop bench (drift_ps, settling_cycles, start_freq_error_ppm, vctrl_start_error_mv); unit
       test of offset and decaying tail. The 200-cycle run and the run with the reference early
       (doc/loop-long-run.md, tt, outside CI) were made before nr was held at the start and agree
       within 1.5 and 2.2 ps. Settling at ff_cold takes 45 cycles (signoff/pending).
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
     - logic bench and model bench cases (gap between middle bands, target just out of reach,
       band shift after lock, slow pull-in from hold_hi). The 2% band shift keeps lock asserted
       while the edge error peaks near 440 ps, a listed miss (signoff/pending).
   * - R7
     - At ff_cold band 0 spans 2.85 to 3.30 GHz, so N = 12 is reachable but fails a check at
       mid-window.
     - breaks lock_time, calibration_bench at N = 12, 20
     - An end band is judged at its hold point before cal_fail.
     - logic bench cases: band 0 from 2.85 GHz locks at N = 12, band 15 up to 5.40 GHz locks at
       N = 20, band 0 from 3.05 GHz sets cal_fail.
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
     - model bench trim_gain_error_pct, each count at its floor and ceiling: 14.0 to 18.4% at the
       three corners in the CI run of commit de01d08, over the 12% budget (signoff/pending). The
       bandwidth with the counts at both ends and the pump unit at 3 sigma is B4.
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
     - logic bench case gray_capture, with tree delay and seeded edge jitter; fault-logic.
   * - S2
     - A write of m in lock moves vctrl outside the window while the count difference moves by
       at most 1, so loss of lock is never seen and the bandwidth can fall below 6 MHz.
     - breaks bandwidth_low after a retune
     - Any write to m clears lock and restarts at the band search, with the dividers held in
       reset while the new m loads.
     - logic bench case write_m.
   * - S3
     - Single-device band legs at 15 mV sigma make the 7-to-8 step 2.7 units at 3 sigma, so a
       target between bands 7 and 8 can fail the reach check on both.
     - breaks calibration_bench under mismatch
     - Legs of repeated units (L5 below).
     - See L5.

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it (netlists, benches, failure notes and
the figures of its clean-clone run), with one .noise run of the ring's foot current. The revised
plan was then read again for faults between the changes. Each finding below names the run or test
that now covers it. Figures are from the schematic unless a line says model or estimate.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The bias's own noise, mirrored about 70 times into the foot, put the ring near
       -60 dBc/Hz at 1 MHz at ss_hot, about 35 ps rms through the loop.
     - breaks random_jitter
     - The legs' gate line has a branch of its own at 40 Iu, filtered by 4 MOhm and 32 pF (pole
       near 1.2 kHz) with a start-up bypass (port byp). The ring was scaled eight times (legs,
       inverters and rail capacitor) for its own noise.
     - benches/foot_noise.sp (`make footnoise`, ss_hot and tt): bias share 9.6 and 5.8 dB under
       the legs at 1 MHz, at least 18.8 and 14.9 dB under from 3 MHz up. benches/bias_start.sp:
       the leg current within 1% 139 to 223 ns after en. Ring kick method at ss_hot: -90.3 to
       -87.3 dBc/Hz at 1 MHz for 2q to 4q of each stage's mean current (estimate from
       sensitivities and device noise, doc/noise-ring.md). The noise bench (signoff, ss_hot,
       wire 1 and 2, CI run of commit de01d08) estimates random_jitter at 1.37 and 1.27 ps
       against 5 ps. At wire 1 the foot legs give 31% of the variance and the filtered bias
       1.1% (doc/noise.md).
   * - L2
     - One-fin pump units at Iu/16 sit at gm/Id near 32 /V: 69% up/down at 3 sigma at code 3.
     - breaks static_phase_error
     - Every current source of the pump and of the bias banks that feed it is a column of four
       slvt devices in series at Iu/2, gm/Id 11 to 15 /V.
     - benches/cp_mismatch.sp, 30 seeds: 12.7 to 15.0% at code 5, 16.1 to 20.9% at code 3.
       The loop bench's 30-seed run gives the phase offset's 3 sigma and static_phase_error at
       every corner.
   * - L3
     - ff_cold at wire 1 stopped within 2 ns in the osc and loop benches.
     - six rows unjudged at a corner
     - Every buffer output carries the 0.15 fF of the div2 clock pin it drives, the bias and ring
       enables come through a source resistance with a real edge, and the nr filter starts at the
       bias's settled level (doc/failures/bias-osc-start-ff-cold.md).
     - osc and loop benches at all six corner and wire settings in signoff run (CI run of commit
       9b3f0ed: every osc and loop row has a figure at all six).
   * - L4
     - A 50 ps start and a vctrl search to 0.3 mV leave about 10 ps of tail in the window mean.
     - breaks static_phase_error, hides the systematic part
     - The lock run starts 10 ps late from vctrl searched to 0.02 mV (the last point run is the
       start, so its frequency error is measured), with vctrl and vc1 held at that voltage until
       just before the first divided edge. The detector and pump's net charge at zero error,
       skew and leakage are measured on a short bench.
     - loop bench: residual_freq_error_ppm, model_mean_edge_error_ps beside mean_edge_error_ps,
       pump_systematic_offset_ps, pump_detector_skew_ps, pump_leakage_offset_ps. CI run of
       commit 9b3f0ed: mean edge error -4.8 to +6.4 ps, residual within 9.7 ppm, systematic
       offset -1.8 to +2.2 ps.
   * - L5
     - Single-stack band legs make the band 7 to 8 step 2.7 units at 3 sigma.
     - breaks calibration_bench under mismatch
     - Every leg is a count of the ring-leg unit (base 280, bands 40 to 320 units).
     - Loop bench band_step_3sigma_high at tt and ss_hot: 1.57 at tt against 1.5 (the bias's
       common spread); taken over each seed's own band 7 current, 1.31 (signoff/pending). At
       ff_cold the drawn legs find no operating point (signoff/pending). The logic's bench has a
       case with a step of 1.5 nominal steps.
   * - L6
     - The Gray count is sampled as it changes, and a write of m in lock does not restart.
     - breaks lock detection and bandwidth_low
     - Capture on the falling edge of ref; any write of m clears lock and restarts at the band
       search with the dividers in reset.
     - logic bench cases gray_capture (tree delay and seeded edge jitter) and write_m; fault-logic
       moves the capture to the rising edge and is caught.
   * - L7
     - A model started from its band table disagrees by 7 to 9 ps on a 50 ps step.
     - breaks model_match
     - The loop bench fits its own model (lock band from the frequency measured open loop at the
       comparison's step, pump as measured at zero error, filter by AC) and compares on a 150 ps
       phase step at the coarse step.
     - loop bench model_error_pct at every corner and wire setting: 2.8 to 4.4% in the CI run of
       commit 9b3f0ed, on 16 cycles of the step.
   * - L8
     - With model, mismatch, noise and faults, CI would pass the 120-minute limit.
     - over the CI limit
     - Cheap benches: band search and trim on single rings, the lock voltage by Newton's method
       on single points, one start run with the filter held (8 ns of reset), a 16-cycle step
       comparison, pump seeds from the nominal operating point, the osc bands on the clean ring
       supply over 8 ns, the model bench's band table from DC foot currents and a few held-foot
       ring runs.
     - Every bench prints cpu_min_total; .ci/run prints them all (komring/timing.py). CI run of
       commit 34f57b8, with the noise bench and three faults: 89.9 minutes wall (spec check 60,
       faults 26); loop 47.8 to 51.9 CPU-minutes a run (closed loop 27.6 to 29.5), osc 7.4 to
       9.8, model 7.5 to 8.8, noise 15.0 and 15.2, logic 2.6. The loop bench is still over its
       40, and the whole CI sits at the 90-minute bound (signoff/pending).
   * - L9
     - At Kv/f of 1.1 to 1.4 /V the trimmed code lands at 2 to 4.
     - margin on bandwidth rows
     - Tuning leg cut to Kv/f of about 0.75 /V at tt.
     - osc bench: trim code 7 at the lock band at tt and ss_hot, 5 at ff_cold. The model bench
       prints the logic's code at every N: 3 to 5 at N = 12, so R11 stays open
       (signoff/pending).

Review of the built loop
------------------------

The built loop was read again with the osc bench run at the two crossings of the specification's
ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - The band set covers 3.0 to 5.0 GHz only where the signed-off corners cancel heat against
       resistors, and only at zero mismatch. Single nr diode and feed devices give the legs a
       common spread of 9 to 20% at 1 sigma, and a part locked cold leaves its window hot.
     - range fails at the crossings, at 3 sigma and after warm-up
     - The nr diode, feed and follower and the servo's output device are drawn as repeated units
       (compact instances, 15 mV over the square root of the count). The nr feed that falls with
       temperature, the re-weighted legs and the tuning pair are drawn since (C1 to C4,
       doc/band-set.md).
     - osc bench, range_low_3sigma, range_high_3sigma and band_overlap_crossing at five corners
       (CI run of commit df0276d: range_low_3sigma met at tt, ss_hot and ss_cold, missed at ff_cold,
       3.04 GHz, and ff_hot, 4.52 GHz; range_high_3sigma met at four corners, missed at ss_cold,
       3.69 GHz; band_overlap_crossing 8.08 and 10.45%; common spread 3.7 to 7.2% at 1 sigma).
       On the redrawn band set every range row is met at the five corners (datasheet).
   * - B2
     - After a loss of lock or a write of m the sequencer searches and trims with clkout live, so
       the spine sees up to 1.7 times the programmed rate for hundreds of cycles. vcobuf had no
       enable.
     - the cores see a wrong clock
     - vcobuf gates clkout with clk_en, synchronised to the ring by two TSPC flops and passed by a
       latch open while the clock is low, so the gate opens and shuts between pulses; divclk is
       not gated. komring_ctrl drives clk_en from a flop that rises on the edge that claims lock and
       falls on the edge that drops it or takes a write of m, before the holds and the dividers'
       reset move (doc/logic.md, "Output clock").
     - cocotb: every case fails if clkout is more than 0.5% off N f_ref in a reference cycle with
       clk_en high (largest 0.0088%; relock and write of m 0.0006%), and the Icarus reset test
       counts clk_en high after reset (0). The detector sees a sudden step only after the fb count
       moves by 2, so the relock case's 10 cycles at 25.6% off before lock drops are printed, not
       judged (signoff/pending). Buffer bench at eight corners (doc/crossings.md, "Output gate"):
       no clkout edge with clk_en low, shortest pulse 0.428 to 0.496 of a period except band 15 at
       ss_passive_low, where the spine driver gives 0.370 with or without the gate
       (signoff/pending).
   * - B3
     - model_match ran the model on the loop bench's own local fit, and nothing compared the model
       bench's fit, which sets lock_time, bandwidth, phase margin and calibration_bench, with
       transistors.
     - model rows not tied to transistors
     - The loop bench builds the model bench's fit at its corner by the same code and compares its
       step response with the transistors, taking only the start's frequency offset from its own
       open-loop run.
     - loop bench, model_match at six settings (CI run, datasheet). The comparison with the fit's
       gain scaled by 1.3 reads under 20% (tests/test_loop_compare.py, a listed miss). The model
       against itself reads 12.0 to 13.8% for 1.3 and 18.7 to 21.4% for 1.5 on the three corners'
       fits, so the row's measure sees a gain error near 1.5 and not 1.3 (signoff/pending).
   * - B4
     - The trim measures Kv, not Iu, and Iu R / vdd spread 7 to 7.5% at 1 sigma over 30 seeds,
       nearly all of it common to every code (the servo's input pair and load, the pb bank), so the
       bandwidth at -3 sigma with the counts at their floor fell to 5.1 MHz at ss_hot.
     - bandwidth_low fails at about 3 sigma
     - The servo's pair is 128 units and its loads stacks of 8-fin pairs, and the pb bank is 48
       columns (circuits/bias.sp), which cuts the common spread to 2.8 to 3.3%. The trim target is
       raised a fifth, to a count of 196, so the bandwidth sits near the middle of 6 to 14 MHz.
     - model bench: bw_min and bw_max over N = 12 to 20 at the fit, and with Iu at the mean of
       its own 30 seeds less and plus 3 sigma at every code that the counts at floor and ceiling
       give (bw_min_iu_low_mhz, bw_max_iu_high_mhz, pm_min_iu_spread_deg; CI run, datasheet).
   * - B5
     - The closed loop at ss_hot, wire 2 started about 200 ppm off lock, because the supply ramp
       kicked nr differently in the lock search and in the loop.
     - static phase error carries the start's tail
     - nr is held with vctrl and vc1 and released with them at the ripple's zero crossing nearest
       the first divided edge. The lock search holds nr and drives en as the loop deck does, and
       reads the ring over the loop's first ripple period.
     - loop bench: start_freq_error_ppm, settling_cycles, nr_move_uv and release_ripple_mv at every
       setting (CI run of commit df0276d: start frequency error -14.2 to -5.8 ppm, settling in 10 to 15
       cycles, static_phase_error 20.8 to 28.6 ps). settling_cycles misses 10 cycles at tt and ss_hot
       (signoff/pending, doc/failures/loop-start-frequency.md).
   * - B6
     - The noise notes put the ring's low noise down to device noise well under 2qI, but the
       kit's devices read 0.65 to 0.98 of 2qI at the ring's biases. The ring kick script charged
       the whole ring's current to each node, took the pull-down's pair reading through the
       node's ISF, and, like the noise bench, printed the ISF's rms and mean as plain averages
       over uneven kick phases.
     - notes and a printed bracket untrue, the row holds
     - Each device conducts mostly where its own ISF is small (doc/noise.md, doc/noise-ring.md).
       The script charges each stage's devices with their own mean current and takes the
       pull-down through the foot's ISF less the node's, from kicks into the foot as well. Both
       scripts print the ISF from its periodic interpolation over the cycle.
     - tests/test_ring_noise.py: five stages of known unequal currents and the pair reading
       against closed forms, garbled currents refused. `python3 -m komring.ring_noise --corner
       ss_hot`: -90.3 to -87.3 dBc/Hz for the bracket, -99.2 to -96.2 dBc/Hz for the pair
       reading. Noise bench at ss_hot, wire 1: random_jitter 1.37 ps with and without the fix.
       Its 0.13 ps over the earlier 1.24 ps comes from kick placement (doc/noise.md,
       "Resolution").
   * - B7
     - CI took 90 minutes on a slower host before the flow landed.
     - over the CI limit on a slow host
     - Every bench prints its CPU minutes and .ci/run prints the whole in closed-loop runs. The
       compact netlists cut the loop bench's seed runs.
     - .ci/run output, python3 -m komring.timing (CI run of commit df0276d: 65 minutes wall, 18.4 closed-loop runs of 23.4 CPU-minutes,
       loop bench 35.8 to 38.7 CPU-minutes a run; the 18-run bound stands in signoff/pending).
   * - B8
     - vco.sp, bias.sp and cp.sp were written unit by unit (2695, 582 and 370 lines).
     - hard to read and change
     - Each leg, bank and pair is one instance of the summed fins, with its count and an offset of
       15 mV over the square root of the count beside it (70, 112 and 179 lines). The nominal
       circuit is unchanged. The helpers that the benches share are in komring/harness.py, and
       komring/bench.py only dispatches the osc and loop benches, so no bench imports it.
     - tests/test_netlist.py: band leg 0 compact against its 40 units at tt, DC, seeds 1 to 30
       (nominal within 1e-5, 1 sigma 4.38 against 4.06 uA). osc bench at tt, wire 1: the nominal
       figures equal to the last digit printed before and after.

Review of the band-set redesign
-------------------------------

The redesign first tried on a copy (an nr feed that falls with temperature, legs as counts of
ring-leg units, a tuning pair with tails on nr) was read again with free-running rings on the drawn
bias at ff_hot and at tt from -40 to 125 C. The findings below are covered by the design now drawn
in the tree (doc/band-set.md).

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - The copy took the pair's vref from a divider on vddr, and every figure it met came from that.
       A level made by the bias (the ladder's 0.4 vdd or a diode of leg units) sits too low and
       lifts band 0 at ff_hot.
     - range_low_3sigma lost at ff_hot
     - vref is vdd/2 from a 5 kOhm over 5 kOhm divider in the bias, through 8 MOhm and 10 pF, with a
       bypass switch that closes with nr's. It is a port of bias and vco, and the loop bench holds it
       with nr at the start.
     - bias operating points: vref 2.5 to 3.4 mV above vdd/2 at tt, ss and ff from -40 to 125 C. osc
       bench at five corners: the range rows and the warm-up vctrl on that vref (datasheet).
   * - C2
     - The pair's Kv/f spread did not fit the 4-bit DAC: code under 3 at ff_cold or clamped at
       ss_hot.
     - bandwidth rows
     - Rt 360 Ohm x rscale with tails of 160 units. Rt does not dominate the pair's 2/gm by a wide
       margin, because at vctrl = vref the foot takes a whole tail, which must fit inside band 0.
       With Rt at 270 Ohm ff_cold took code 2 at N = 12.
     - model bench: trimmed codes 4 to 9 at tt, 6 to 14 at ss_hot and 3 to 6 at ff_cold over N = 12
       to 20. Kv/f at the lock band then falls to 0.58 /V at ss_hot, under the budget's 0.7, and the
       trim error to 18% (signoff/pending, kv-floor and trim-resolution).
   * - C3
     - The follower headroom row left out the servo's offset, which reaches the follower through og.
     - follower out of saturation at ss_cold, -3 sigma
     - The row is judged as the mean less 3 sigma of each follower's drain-source voltage over 30
       seeds of the whole bias at ss_cold. Nrout is 48 one-fin units.
     - bias crossings (signoff/pending, crossing-bias-headroom, until the row is run); nominal 143
       mV (Nrout) and 171 mV (Ncf) at ss_cold.
   * - C4
     - A part locked at 25 C lost its window as the die warmed, and relocked with the spine clocked.
     - lock lost in the field
     - The temperature-tracking nr feed and tuning pair of C1 to C3.
     - `make warmup` (outside CI): the osc bench's warm-up vctrl inside 0.20 V to vdd - 0.20 V, and
       the model bench's part locked at -40 C warmed to 125 C over 100 us, and the reverse, holding
       lock on the model and in the logic's cocotb bench, at the five corners (doc/model.md).
   * - C5
     - The 10-cycle settling target was shorter than the loop's time constant allows.
     - a target no loop of this bandwidth meets
     - The target is settled within 1 ps of the read window's mean before the window opens, at
       cycle 16.
     - loop bench settling_cycles at six settings; ff_cold settles in 45 cycles on this band set
       (signoff/pending, loop-settling).
   * - C6
     - A design that met the range rows was lost with its copy.
     - work lost
     - Work is done in the project's own repository, in a branch or a worktree a helper, and
       committed as it goes. An attempt that is not adopted keeps its netlist change as a patch
       beside its failure note.
     - the tree's history: each step of the band set is a commit (doc/band-set.md).

Review of the regulator and modes plan
--------------------------------------

The plan that puts the ring on a regulated supply and adds the modes was read against the
specification for budgets that cannot all hold at once and for cases at the limits and at mode
changes. Each case is a worked estimate, and nothing was simulated. The rows below are the ones
answered by the regulator's own bench (bench ``ldo``, komring/ldo.py) or by a model case. Both come
with the regulator and have not been run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - At ff_cold, band 15's top (5 mA), an 80 mV drop and Cout of 80 pF (100 pF less 20%), a pass
       device wide enough for weak inversion has gm near 190 mS and gds of 25 to 40 mS. Against
       the 25 mS of Cout at 50 MHz the open path rejects only 1.5 to 3 dB. A loop that adds the rest
       of 12 dB crosses near 1.1 GHz, and its amplifier needs 0.2 to 0.4 mA to keep the pass gate's
       pole above that.
     - rejection, phase margin and quiescent current can't all be met
     - The drop may reach 120 mV at ss_cold as long as the range rows hold on vout, Cout may reach
       600 pF and the quiescent current 0.5 mA. The design takes one of Cout near 0.5 nF with a
       loop that acts at DC only, about 100 pF with a fast loop, or a larger drop, and the datasheet
       states which, with the total capacitance and its area.
     - ldo bench at every corner and crossing, at the lightest and the heaviest load, each with
       Cout at -20% and +20%: rejection at 50 MHz, gain from vin to vout at every frequency up to
       1 GHz, and phase margin with the loop broken.
   * - D2
     - A reference made as 0.88 vin through a 10 kHz pole lets a 35 mV supply step reach vout after
       about 50 us (0.34% of band shift against 0.39%). A fast step harms the loop through its edge
       error while the bands move; as a 16 us ramp (0.85 MHz/us at 4 GHz) it leaves about 0.2 ps.
       A model that takes vin to vout as its 50 MHz figure (at most 0.25) reads slow moves 3.5
       times too small.
     - the model passes a supply step that the die fails
     - A step on vin must reach the ring no faster than the reference's time constant, which is
       at least 10 us. The model's supply path from vin to vout is a function of frequency.
     - ldo bench: an .ac run of vin to vout from 1 kHz to 1 GHz, to which the model's supply path is
       fitted. Model bench: a case with a 35 mV step in 10 ns on vin at each corner, printing its
       worst edge error.
   * - D6
     - With 15 mV a device, an error amplifier whose input pair and mirror are single devices has
       about 30 mV of offset at 1 sigma and 90 mV at 3 sigma. At ss_cold vout 90 mV high leaves a
       30 mV drop, so the pass device is in triode and the rejection is gone. A vout 90 mV low
       takes headroom from the ring's foot.
     - pass device out of saturation, rejection lost
     - The pair and its load are drawn as counts of units, so their offset averages down as the
       legs' does. Every budget must hold at the 3-sigma ends of vout's spread.
     - ldo bench over 30 fixed seeds at tt and ss_cold: the drop and the rejection at 50 MHz read at
       the mean less and plus 3 sigma of vout.
