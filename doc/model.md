# Loop model

The model (komring/model.py) is the loop advanced edge by edge: filter, pump, detector, ring and
dividers, with the logic's outputs sampled once a reference period. It is the plant of the logic's
cocotb bench and the source of the bandwidth, phase margin and lock time rows. The model bench
(komring/model_bench.py, bench `model`) measures its inputs on the schematic at each corner and
wire setting, fits it, and runs the logic's cases against the fit.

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
  a supply waveform if one is given. The ring's phase is integrated along the closed-form vctrl path
  (five-point Gauss-Legendre on pieces of at most 0.5 ns), and the time at which it reaches the next
  divider count is found by Newton's method.
- Dividers: fb rises `divider_delay` after every N ring cycles, counted from the release of the
  divider reset. The reset stops fb and restarts the count.
- Bias: the ring and the pump do nothing until `bias_settle` after bias_en. A hold ties vctrl and
  vc1 to its tap.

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
bare divclk switched so fast at ff_cold that Newton lost the step.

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

A row that can't be computed is not printed, so its check fails. When the logic's runner is not in
the tree the bench takes band and code from its own reference trim and prints neither lock_time_us
nor cal_failures.

## Results

Schematic, wire 1, from `python3 -m komring.model_bench --corner CORNER` outside signoff (runs in
build/model/bench_CORNER_w1). `signoff sim signoff/komring.toml model --corner tt` gave the same
tt figures within 0.02 MHz and 0.01 deg at wire 1, and at wire 2 a bandwidth of 7.28 to 7.79 MHz,
a phase margin of 68.6 deg and a lock time of 4.19 us with no case failed.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth over N (MHz) | 7.29 to 8.60 | 7.31 to 8.10 | 7.92 to 8.23 |
| least phase margin (deg) | 68.6 | 68.2 | 66.0 |
| lock time, worst N (us) | 4.19 | 4.46 | 4.46 |
| logic cases failed | 0 | 0 | 1 (relock) |
| code at N = 12 and 20 | 4, 9 | 5, 13 | 3, 7 |
| worst lock vctrl minus mid (mV) | -26.9 | 29.9 | 35.6 |
| trim gain error, worst (%) | 15.6 | 16.2 | 11.8 |
| band table at the check ring (%) | 0.11 | 0.44 | 0.04 |
| supply sensitivity | 0.048 | 0.009 | 0.077 |
| overlap (ps) | 39.6 | 53.5 | 30.4 |
| CPU time (min) | 8.2 | 7.6 | 8.0 |

The trim gain error row takes each trim count at the floor or the ceiling of its exact value. It
was recomputed on the fits of these runs, with the bands that the logic picks around each fit,
after the bench stopped counting a count one below its floor (which had read 21.0, 20.8 and 19.6%).
It is past the 12% that the trim is allowed at tt and ss_hot, although both bandwidth rows pass
(failure note on the trim's resolution).

The relock case drops every band past the lock band's reach: by 15%, or by more where the lock
band at vctrl = vdd would still come within 10% of the target. In the CI run of commit aff866f
the case used a fixed 15%, which the loop tracked at ff_cold (vctrl moved 207 mV) with no loss of
lock; on that run's fits (wire 1) the reworked case shifts by 25.6% at tt, 23.6% at ss_hot and
29.1% at ff_cold, and loses lock within 0.04 us and relocks at all three. In the CI run of commit
9b3f0ed cal_failures reads 0 at all six corner and wire settings.

With the planted fault that types the filter resistor as 18k (tt, wire 1) the bandwidth reads
16.0 to 18.1 MHz and bandwidth_high fails; the CI run of commit 9b3f0ed caught that fault.

## Warm-up

A part calibrates at the temperature it starts in and keeps its band and code while the die warms or
cools. The bench runs this at N = 16 from -40 C to 125 C and back, as a linear move of the band
table over 100 us, both on the model alone and in the logic's bench.

The lock band that the logic picks at N = 16 and its two neighbours are swept again at -40 and 125 C
(model_warmup_legs), with the ring held at the osc bench's 11 foot levels (model_warmup_ring) and
the corner's process, supply and passives. Their rows are read with the spline legs, as the osc
bench reads its warm-up. Every other band is scaled at each vctrl by the nearest run band's ratio to
its row in the fit, so that the logic's band search at either end sees a whole table. When the logic
picks a band beyond those, that band is run as well and the logic's cases are run again, once. The
two fits are written beside fit.json as fit_cold.json and fit_hot.json.

- Logic's bench: the cases warmup_up and warmup_down (tb/test_komring_ctrl.py) start from reset on
  one end's table. Once lock has been asserted for 1 us the table starts to move. A case fails if
  lock drops, loss of lock is flagged, the band or code changes, an edge error reaches 100 ps or
  vctrl leaves 0.20 V to vdd - 0.20 V. These two cases are not in the list that cal_failures counts.
- Model: the loop starts at the start table's lock voltage with the band and code that the logic
  locked with (the reference calibration's when the logic is not in the tree), runs 5 us and then
  moves the table. Lock holds when every edge error from 1 us before the move to its end is under
  100 ps and vctrl stays inside the window.

The move (TableRamp in komring/model.py) mixes the two fits' curves in proportion to the time gone,
so the frequency at every vctrl moves linearly from one end to the other.

Only the band table moves. The pump (iu, code_gain, shape and leakage), overlap, charge_zero,
divider_delay, bias_settle, the holds and supply_sensitivity stay at the corner's values. They set
the loop's gain and its static edge error, not where the lock voltage goes, and the move adds at
most 1.2 ps to the error that the locked loop shows with no move (0.07 to 9.5 ps). A run of the pump
alone at tt gave a code 5 current of 19.9 uA at -40 C, 19.6 uA at 25 C and 19.3 uA at 125 C, and
hold taps within 1.3 mV of the corner's. The filter's R and C carry no temperature coefficient.
Fitting the pump at the two temperatures as well would add about 1.6 CPU-minutes a corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and code locked at -40 C | 5, 5 | 7, 6 | 3, 4 |
| band and code locked at 125 C | 5, 6 | 8, 8 | 2, 4 |
| vctrl, warming (V) | 0.339 to 0.349 | 0.357 to 0.377 | 0.300 to 0.338 |
| vctrl, cooling (V) | 0.339 to 0.349 | 0.291 to 0.308 | 0.373 to 0.414 |
| peak edge error, warming (ps), model and logic | 0.33, 0.33 | 9.50, 9.54 | 2.05, 2.05 |
| peak edge error, cooling (ps), model and logic | 0.44, 0.44 | 9.13, 9.13 | 3.29, 3.29 |
| lock held, all four runs | yes | yes | yes |
| CPU time of the warm-up (min) | 5.0 | 4.7 | 6.1 |
| CPU time of the bench (min) | 8.4 | 8.1 | 9.6, without model_bias |

These are from `python3 -m komring.model_bench --corner CORNER` (schematic, wire 1) on the circuits
of commit a6799e8. Of the warm-up's CPU time the two temperatures' transistor runs took 1.2 to 2.4
minutes, the logic's two cases 1.8 to 2.0 and the model's two runs 1.5 to 1.8. At ss_hot slow_start
failed among the logic's signed-off cases, as it does on the tree before this change with the same
fit, and passes when run alone. At ff_cold the bench stops in model_bias (timestep too small at en),
so that column comes from the same bench with tt's bias_settle (15.7 ns) in place of that run. The
figures are printed (warmup_up_peak_ps, warmup_up_vctrl_min_v, warmup_up_lock_held and so on, and
warmup_failures over the four runs) but are not judged by signoff.

## Limits

- The holds are ideal: the preset settles vc1 within 200 ns in the circuit and at once here.
- charge_zero is measured at code 7 and mid only, and the pump shape at code 7 only.
- In the warm-up only the band table follows the temperature, and bands other than the lock band
  and its neighbours are scaled from them.
- The first fb edge comes N ring cycles after the divider's release. The circuit's first count
  may differ by a cycle, which moves the start of a case by 0.25 ns.
