# Loop model

The model (komring/model.py) is the loop advanced edge by edge: filter, pump, detector, ring and
dividers, with the logic's outputs sampled once a reference period. It is the plant of the logic's
cocotb bench and the source of the bandwidth, phase margin and lock time rows. The model bench
(komring/model_bench.py, bench `model`) measures its inputs on the schematic at each corner and
wire setting, fits it, and runs the logic's cases against the fit. The fit from the block benches
is in komring/fit.py, and the ring's band table, which the oscillator bench shares, is in
komring/bands.py.

## Equations

Between two events the pump current I into vctrl is constant, so the filter is solved in closed
form. The charge C1 vc1 + C2 vctrl grows as I t, and the difference vctrl - vc1 relaxes to
I R C1 / (C1 + C2) with the time constant R C1 C2 / (C1 + C2).

- Detector: a reference edge sets up, an fb edge sets dn. Once both are set they stay on for
  `overlap` and reset together, and an edge that arrives during the reset is lost.
- Pump: each half gives (code + 1) iu times the code's own gain (`code_gain`) times its shape over
  vctrl (`pump_up`, `pump_dn`). The up half carries the case's relative mismatch. `leakage` flows
  whenever the holds are released. At each reset the model adds the part of `charge_zero` that the
  DC currents over the overlap do not already give.
- Ring: the band table is interpolated in vctrl (monotone cubic, straight lines beyond the table),
  shifted by the case's frequency offset and band shift, and scaled by the supply sensitivity for
  the ring's own supply. A case's supply waveform is vin, and it reaches the ring through the
  supply path below. The ring's phase is integrated along the closed-form vctrl path
  (five-point Gauss-Legendre on pieces of at most 0.5 ns), and the time at which it reaches the next
  divider count is found by Newton's method.
- Dividers: fb rises `divider_delay` after every N ring cycles, counted from the release of the
  divider reset. The reset stops fb and restarts the count.
- Bias: the ring and the pump do nothing until `bias_settle` after bias_en. A hold ties vctrl and
  vc1 to its tap.
- Output clock: clkout is the ring itself, gated by clk_en. For every step with clk_en high the
  model keeps the step's start, the ring's mean frequency over it (ring cycles over the step's
  length) and N f_ref. A stopped ring reads 0 Hz there.

Note that reference edges which arrive while the dividers are held set the detector's up half with
no fb edge to clear it, as two reset flip-flops would. The first cycle after the release then
starts one reference period behind.

## Linear loop

Bandwidth and phase margin are read from the sampled loop at the band and code that the logic
picks, with Kv the slope of the band's curve at its lock voltage. Each detector pulse is taken as
an impulse of charge at the reference edge, so the open loop is the impulse-invariant transform of
Icp Kv Z(s) / (N s):

L(z) = T K [T z^-1 / (1 - z^-1)^2 + (tz - tp) (1 / (1 - z^-1) - 1 / (1 - a z^-1))]

with K = Icp Kv / (N (C1 + C2)), tz = R C1, tp = R C1 C2 / (C1 + C2) and a = exp(-T / tp).
The bandwidth is the -3 dB point of L / (1 + L) and the phase margin is read where |L| = 1.

Without C2 this reproduces the familiar lag of 180 fc/fref degrees. With C2 the R-C2 pole already
spreads each pulse, and sampling costs much less: 0.6 deg rather than 4.6 deg for the plan's loop at
N = 16 (28 uA, 3 GHz/V). The edge-by-edge model follows this sampled loop to within 0.6 ps on a
20 ps reference step, which a unit test holds.

## Supply path

The ring's supply is the regulator's output, and ripple and steps are put on vin. The fit holds the
path from vin to vout as H(s) = d + sum of r / (s - p), in rad/s, with each complex pole standing
for its conjugate pair as well. It is stored as plain lists (`supply_path`), and a fit without it
is the direct ring (H = 1), which every fit the model bench writes still is.

The path is fitted from the regulator's .ac table by vector fitting: 30 pole relocations from
starting poles spread over the table, weighted by 1 / |H| so that the deep rejection at 1 GHz
counts as much as the level at 1 kHz. We take the lowest order, up to 10 poles, whose rms error is
within 1% of |H| at each point. A table that is not finite, does not rise in frequency, is shorter
than 4 points or has unequal lengths is refused, and so is one that no order fits.

In time, vout is computed on a 50 ps grid with vin taken as linear between grid points, and each
pole is stepped exactly for that input, so a slow pole costs nothing in accuracy. The grid is
extended as the loop asks for later times. It starts in the steady state of vin's first value,
which means that an offset present from the start is scaled by the path's DC gain at once.

The supply-step case (`supply_step_error`) locks the loop at N = 16 on a given band and code,
releases the pump, and after 2 us ramps vin by 35 mV in 10 ns. It returns the worst edge error
from the step on, over five time constants of the path's slowest pole (at least 2 us). The
figures below are from the model on the saved tt fit of the schematic that the model tests use,
at band 6 and code 8 (the reference calibration's picks at N = 16). The regulator's own table is
not in the tree yet, so the second row uses a first-order path of 10 us and DC gain 1 in its
place.

| supply path | run after the step | worst edge error (ps) |
|---|---|---|
| none (direct ring) | 2 us | 49.1 |
| first order, 10 us | 50 us | 0.72 |

Before the step the loop sits at +0.08 ps. The direct ring's figure equals what the model gave
before the path was added. Behind the slow path the ring sees a frequency ramp, which a type-II loop
follows with a steady error of f' (C1 + C2) / (Kv Icp f_ref). Here that is 0.85 ps early at the
ramp's start and 0.81 ps at 0.5 us, where the worst error comes. Less the offset it gives 0.73 ps,
against 0.72 ps from the run.

The 50 us run takes about 12 s of CPU. The model bench does not fit the path or run the step
case yet.

## Fit

| parameter | run (model bench) | method |
|---|---|---|
| band_hz | model_legs, model_ring | DC leg current of every band against vctrl and foot voltage, ring alone with its foot held at eight levels, operating point where the two currents meet |
| check of band_hz | model_free | a free-running ring at band 10, hold_hi, read 16 to 22 ns after en |
| supply_sensitivity | model_free | two free-running rings at band 8, mid, with vddr 10 mV high and low |
| iu, code_gain | model_pump_codes | up and down current of every code at mid (DC) |
| pump_up, pump_dn, leakage, hold | model_pump | code 7 swept over vctrl in each mode, the pump idle with the preset released, each hold on the filter |
| overlap, charge_zero | model_detector | detector and pump at code 7 with coincident, 100 ps late and 100 ps early fb |
| divider_delay | model_divider | div2 and divn at N = 16, from the divider's input edge to fb |
| bias_settle | model_bias | en taken low and back, nb, pb and nr within 0.2% of vdd and the leg current within 1% |
| r, c1, c2 | model_filter | impedance into vctrl from 1 kHz to 100 GHz |

The ring and its rail capacitor form a two-terminal load on the foot, so the ring's frequency and
current depend on the foot voltage alone. The legs are measured at DC with no voltage across the
ring, which costs a fraction of the transients that a band grid would need. Between the held-foot
points the ring's current and frequency are interpolated in their logarithm, because both fall
nearly exponentially as the foot rises. Free-running rings must wait for the foot to climb through
the rail capacitor, so they serve only as the check and for the supply sensitivity. Their nr is
held at the level the legs were measured at: a bias in that run starts with nr kicked about a mV
by the supply ramp, which the open nr filter holds for microseconds and which alone moved the ring
by 1.2% at tt. Every divclk in these runs drives a div2 held in reset, as in the loop, because a
bare divclk switched so fast at ff_cold that Newton lost the step. The rings are read on divclk
with clk_en low: with the output gate open from the start, the kick at en stalled the time step at
ff_cold.

## Figures

The bench prints the fit's own figures (iu_ua, overlap_ps and so on), the band and code that the
logic picks at each N, and:

- bw_min_mhz, bw_max_mhz and pm_min_deg over N = 12 to 20 at those picks
- lock_time_us, the worst over N of the later of lock asserted and the edge error staying below
  100 ps, and cal_failures, the logic's failed cases
- lock_vctrl_minus_mid_mv, the worst lock voltage's distance from mid
- trim_gain_error_pct, the worst error of (code + 1) times the count slope at lock against the trim
  target, with each of the two trim counts at the floor or the ceiling of its exact value (a window
  of whole reference periods holds one or the other number of fb edges)
- reference_code_nNN, the code that a plain rounding of the trim target gives, as a check on the RTL
- ring_check_error_pct, the band table against the free-running check ring
- bw_min_iu_low_mhz and bw_max_iu_low_mhz, bw_min_iu_high_mhz and bw_max_iu_high_mhz, and
  pm_min_iu_spread_deg: the same over N with Iu at the mean less and plus 3 sigma of the pump's
  static current over 30 seeds of bias and pump (benches/mismatch_iu.sp, at the lowest code picked,
  which spreads the most), each over the nominal circuit's, and at every code that the trim gives
  with its counts at floor or ceiling, beside the picked one (iu_scale_low, iu_scale_high and
  iu_spread_sigma_pct give the spread)

A row that can't be computed is not printed, so its check fails. When the logic's runner is not in
the tree the bench takes band and code from its own reference trim and prints neither lock_time_us
nor cal_failures.

## Results

The loop figures at each setting are in the datasheet's results, from the CI run. The warm-up
cases, outside CI, give:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and code locked at -40 C | 5, 7 | 7, 8 | 3, 6 |
| band and code locked at 125 C | 5, 8 | 7, 11 | 2, 6 |
| vctrl, warming (V) | 0.336 to 0.351 | 0.347 to 0.367 | 0.306 to 0.354 |
| vctrl, cooling (V) | 0.336 to 0.351 | 0.347 to 0.367 | 0.401 to 0.459 |
| peak edge error, warming (ps), model and logic | 0.40, 0.40 | 7.81, 7.84 | 1.65, 1.65 |
| peak edge error, cooling (ps), model and logic | 0.48, 0.48 | 6.78, 6.78 | 2.97, 2.97 |
| lock held, all four runs | yes | yes | yes |
| CPU time of the warm-up (min) | 6.3 | 5.4 | 9.0 |
| CPU time of the bench with the warm-up (min) | 10.6 | 9.1 | 13.3 |

These are from `python3 -m komring.model_bench --corner CORNER --warmup`, the runs of `make warmup`
(schematic, wire 1), on commit 834892b, with the CI run of that commit sharing the host. The
warm-up runs outside CI. The runs at ss_cold and ff_hot, which `make warmup` also makes, were not
made on this commit. Of the warm-up's CPU time the two temperatures' held-foot rings took 2.3 to
5.2 minutes, the logic's two cases 1.7 to 2.2 and the model's two runs 1.3 to 1.6. The figures are
printed (warmup_up_peak_ps, warmup_up_vctrl_min_v, warmup_up_lock_held and so on, and
warmup_failures over the four runs) but are not judged by signoff.

## Limits

- The holds are ideal: the preset settles vc1 within 200 ns in the circuit and at once here.
- charge_zero is measured at code 7 and mid only, and the pump shape at code 7 only.
- In the warm-up only the band table follows the temperature, and bands other than the lock band
  and its neighbours are scaled from them.
- The supply path is linear and fitted at one load current, so a band change does not move it.
- The first fb edge comes N ring cycles after the divider's release. The circuit's first count
  may differ by a cycle, which moves the start of a case by 0.25 ns.
