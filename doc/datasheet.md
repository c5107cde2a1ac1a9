# komring datasheet

komring is a 3.0 to 5.0 GHz integer-N charge-pump PLL on the ASAP7 predictive FinFET models at
0.7 V (0.665 to 0.735 V, -40 to 125 C), for the core clock of a many-core accelerator. A 250 MHz
reference and N = 12 to 20 give 3.0 to 5.0 GHz in 500 MHz steps. Every analog block is drawn as
transistors, the loop is closed in ngspice at each corner, and the control logic (komring_ctrl)
calibrates the band and the pump gain and watches for lock. Nothing analog is laid out on this
kit, so doubled wire loads (wire = 2) stand in for layout.

```
            up/upb            vctrl                tap                clkout
 ref ──►┌─────┐──────►┌──────────┐──┬──────►┌─────┐──────►┌────────┐──────► spine (50 fF)
        │ pfd │       │ cp, DAC  │  │       │ vco │       │ vcobuf │
 fb ───►└─────┘──────►└──────────┘  │       └─────┘       └────────┘
   ▲        dn/dnb       ▲ d[3:0]   │        ▲  ▲ b[3:0]      │ divclk
   │                     │ nb, pb ┌─┴─────┐  │  │             ▼
   │              ┌──────┴─┐      │ lpf   │  │ nr        ┌────────┐ q ┌──────────┐
   │              │ bias   ├──────┼───────┼──┘           │ div2   ├──►│ divn     │
   │              └────────┘      │vpreset│◄─ holds      │ TSPC/2 │   │ /6..10   │
   │                              └───────┘              └────────┘   └────┬─────┘
   └───────────────────────────────────────────────────────── fb ──────────┘ ◄─ m[3:0]
```

## Changes from the published loop

The published loop is the 1.8 V current-starved ring PLL of "Development of a general-purpose
time digitizer using a phase-locked loop" (Nagoya University, 2015), section 2.2.

| published | komring | reason |
|---|---|---|
| 33-stage ring, each stage starved by its own foot | 5 stages on one shared current foot, with an 8 pF rail capacitor across the ring | a core clock needs rate, not taps, and a current-fed ring rejects supply ripple |
| foot gated by the control voltage | base and binary band legs of repeated ring-leg units mirrored from the bias, plus a source-degenerated tuning leg on vctrl | 16 bands, an oscillator gain the loop and trim can handle, and band steps that average their units' mismatch |
| simple pump, control voltage stopped at 0.72 V | current-steering pump, cascoded sources built of four-device columns, dump node held at vctrl, 4-bit DAC | compliance over the control window at 0.665 V, matching at 15 mV per device, and a trimmable gain |
| filter partly off chip, 3 kHz bandwidth | series R-C1 with shunt C2 on chip (8 kOhm, 18 pF, 0.62 pF) | 6 to 14 MHz bandwidth |
| synchronous divide-by-32 counter | TSPC divide-by-2, then a programmable counter of 6 to 10 retimed by its clock | N = 12 to 20 from a 250 MHz reference |
| none | beta-multiplier bias driving a servo that puts a fraction of vdd across a filter-type resistor, with the ring legs on a branch of their own behind a 4 MOhm, 32 pF filter | Iu R / vdd is a resistor ratio, and the bias's noise stays out of the ring |
| none | komring_ctrl: start-up, band search, gain trim, reach check, lock and loss of lock, registers | the PVT spread of a 0.7 V ring |

## Blocks

| block | ports | transistors as written (merged) | notes |
|---|---|---|---|
| bias | vdd vss en byp nb pb nr | 471 (40) | beta multiplier, servo, Iu path of four-device columns, nr branch at 40 Iu with its filter and bypass switch |
| pfd | vdd vss ref fb up upb dn dnb | 44 | two reset flip-flops and a NAND, delayed reset for about 40 ps of overlap |
| cp | vdd vss en up upb dn dnb d0 d1 d2 d3 nb pb vctrl | 267 (76) | every current source a group of four-device slvt columns at Iu/2 |
| lpf | vctrl vc1 vss | 0 | R 8k x rscale, C1 18p x cscale, C2 = C1/29 |
| vpreset | vdd vss hold_lo hold_mid hold_hi vctrl vc1 | 16 | ladder taps at 37, 50 and 63% of vdd |
| vco | vddr vss en nr vctrl b0 b1 b2 b3 tap | 1777 (27) | five-stage ring, base leg of 280 units, band legs of 40, 80, 160 and 320 units |
| vcobuf | vdd vss tap clkout divclk | 12 | AC-coupled self-biased first stage |
| div2 | vdd vss clk rstb q | 14 | TSPC |
| divn | vdd vss clk rstb m0 m1 m2 m3 fb | 72 | divide by M = 6 to 10, output retimed |

Repeated transistors are merged for nominal runs (komring/netlist.py): devices of one model and
size on the same nets become one device with their fins summed, and identical stacks become one
stack. Runs that draw mismatch use the netlist as written. The merged netlist gives the same currents and
node voltages within 1e-4 (tests/test_netlist.py checks the bias and the vco apart at tt and
ss_hot). Joined, v(nr) behind the 4 MOhm filter is only as exact as the operating point's
tolerance, about 0.3 mV, and that joined case (0.12 mV apart) stays in the tests as a listed miss.

## Ports

The analog macro (circuits/komring.sp) has every block as transistors and is driven by
komring_ctrl. Levels are CMOS at vdd.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 0.7 V supply of the bias, pump, buffer and dividers, and ground |
| vddr | supply | ring supply, decoupled by the ring's own rail capacitor |
| ref | input | 250 MHz reference |
| bias_en, byp | input | bias enable, and the bypass of the nr filter while it charges |
| vco_en | input | ring enable |
| pump_en | input | charge pump enable |
| hold_lo, hold_mid, hold_hi | input | hold vctrl at 37, 50 or 63% of vdd |
| b0 to b3 | input | band |
| d0 to d3 | input | pump DAC code, Icp = (code + 1) Iu |
| m0 to m3 | input | counter modulus M = 6 to 10, N = 2M |
| rstb | input | divider reset, active low |
| clkout | output | output clock into the 50 fF spine |
| fb | output | divided clock to the detector and to komring_ctrl |
| vctrl | output | control voltage, for test |

komring_ctrl (rtl/komring_ctrl.sv) runs on ref with an active-low asynchronous reset.

| port | direction | width | function |
|---|---|---|---|
| ref_clk | input | 1 | 250 MHz reference |
| rst_n | input | 1 | asynchronous reset, active low |
| fb | input | 1 | divided clock, counted in its own domain |
| reg_addr, reg_wdata, reg_we | input | 4, 16, 1 | register write port on ref_clk |
| reg_rdata | output | 16 | register read data, combinational from reg_addr |
| bias_en, nr_bypass, vco_en, pump_en, div_rstb | output | 1 each | start-up controls of the macro (nr_bypass drives byp, div_rstb drives rstb) |
| hold_lo, hold_mid, hold_hi | output | 1 each | vctrl holds of the trim and the search |
| band, code, m | output | 4 each | band, pump DAC code and divider modulus |
| status | output | 4 | clamp, cal_fail, loss_of_lock, lock (bits 3 to 0) |

## Registers

Windows are clamped to at least 8 cycles and settling to at least 2. A write of m restarts the
calibration at the band search.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0x0 | m | 3:0 | 8 | N = 2m, clamped to 6..10 |
| 0x1 | control | 0 | 1 | relock enable |
| 0x2 | band_override | 4, 3:0 | 0 | enable, band; the search is skipped |
| 0x3 | code_override | 4, 3:0 | 0 | enable, code; the trim still counts for the reach check |
| 0x4 | trim_target | 11:0 | 163 | target of (code + 1) dC |
| 0x5 | search_window | 9:0 | 64 | cycles of each search count |
| 0x6 | trim_window | 9:0 | 160 | cycles of each trim count |
| 0x7 | hold_settle | 9:0 | 50 | cycles after a hold tap changes |
| 0x8 | lock_cycles | 9:0 | 128 | cycles without a move before lock |
| 0x9 | status | 15:0 | | phase (15:12), code, band, clamp, cal_fail, loss_of_lock (write 1 to bit 1 to clear), lock |
| 0xA | count_lo | 11:0 | | last count at hold_lo |
| 0xB | count_hi | 11:0 | | last count at hold_hi |
| 0xC | acquire_cycles | 9:0 | 100 | wait after release before lock is qualified |

The sequence and the trim's arithmetic are in doc/logic.md, the model's equations in
doc/model.md.

## How the loop bench runs

The loop bench (`python3 -m komring.bench loop`, run by signoff at each corner and wire setting)
works on the netlist that signoff hands it.

1. Band search. Single rings with their buffer run at mid window, bit by bit from the MSB as the
   logic searches, and the nearer of the found band and the next is taken.
2. Trim. Two rings at the hold taps give Kv, and the DAC code sets (code + 1) Kv near
   22.4 GHz/V.
3. Lock voltage. Single rings with buffer and div2 run open loop with the ripple on vddr, at the
   closed loop's own step, starting from the trim's estimate; each next point is corrected by the
   slope of the trim's parabola until the one just run is within 0.02 mV of the target (Newton's
   method). That last point is the start voltage, so its frequency error
   (residual_freq_error_ppm) is measured rather than predicted.
4. Start. An ideal switch holds vctrl at the start voltage while the supplies ramp and until
   0.1 ns before the first divided edge; the dividers leave reset at 8 ns. One short run of the
   whole loop with no reference edge and the hold kept closed gives the time of the first divided
   edge. vctrl_start_error_mv is vctrl 50 ps before that edge in the lock run.
5. Lock run. The reference edge comes 10 ps after the first divided edge, and the loop runs 48
   reference cycles at a maximum step of 1.23 ps with 10 mV of 50 MHz ripple on vddr. The rows
   are read over the last 32 cycles.
6. Model comparison. The same start with the reference 150 ps late runs 16 cycles at 2.9 ps (the
   closed loop's time constant is near 5 cycles). A model fitted from this bench's own runs (the
   lock band as a line through the frequency measured open loop at 2.9 ps with the trim's slope,
   the pump as measured at zero error, the filter by AC) runs the same step, and model_error_pct
   is the largest gap over the transistor run's peak.
7. Systematic offset and mismatch. benches/net_charge.sp gives the detector and pump's net charge
   at zero error, skew and idle leakage. benches/mismatch_pump.sp and benches/mismatch_legs.sp
   run 30 fixed seeds with 15 mV sigma on every transistor of bias, detector, pump and band legs;
   each seed's operating point is sought first from the nominal circuit's, as a .nodeset.
   static_phase_error_ps is the worse of |mean edge error + mean shift +- 3 sigma| of the held
   offset.

The deck of steps 4 to 6 is benches/loop.sp; Python sets only its .param lines. Every control
comes from a 1 kOhm source with 20 ps edges, and the reference from 100 Ohm. The nr filter
starts at the level the bias settles to with its bypass open, and the bypass stays open.

## Block figures

Foot current noise (benches/foot_noise.sp, `make footnoise`, schematic, wire 1, band 8, vctrl at
mid; the foot held at 0.36 V for ss_hot and 0.40 V for tt, which are the first ring's levels):

| corner | legs, 1 MHz | bias share, 1 MHz | bias under legs, 1 MHz | from 3 MHz up |
|---|---|---|---|---|
| ss_hot | 2.06e-11 A/rtHz | 6.83e-12 A/rtHz | 9.6 dB | at least 18.8 dB |
| tt | 2.22e-11 A/rtHz | 1.15e-11 A/rtHz | 5.8 dB | at least 14.9 dB |

The limit is no more than the legs' own at 1 MHz and at least 6 dB under from 3 MHz up. The
bias share is almost all the filter resistor. benches/bias_start.sp puts one leg unit within 1%
of its settled current 139 ns (tt), 218 ns (ss_cold) and 223 ns (ss_hot) after en, with the
bypass closed until 320 ns after en.

Random jitter (the noise bench, `signoff sim signoff/komring.toml noise --corner ss_hot --at wire=1,2`,
schematic): 1.24 ps at wire 1 and 1.30 ps at wire 2, rms from 10 kHz to 100 MHz at 4.0 GHz, against
5 ps. The locked output sits at -103.8 dBc/Hz at 1 MHz and -107.8 dBc/Hz at 10 MHz (wire 1), and the
free-running oscillator at -88.5 dBc/Hz at 1 MHz. The loop filter's resistor gives 41 to 45% of the
variance, the foot legs 28 to 31%, the ring's own devices 20 to 26% and the pump 3 to 4%. These are
estimates from sensitivities and device noise (charge kicks, .noise at the cycle's bias points and
the loop fitted at the corner), not the jitter of a simulated run; doc/noise.md gives the method and
what it leaves out.

Crossings (`make crossings`, each block's shortest bench at the crossings of the specification's
ranges, schematic, wire 1, outside CI; doc/crossings.md): every block works at every crossing.
The ring's range misses at three of them: band 15 at the top of the window reaches 4.63 GHz at
ss_cold, and band 0 at the bottom starts at 3.53 GHz at ff_hot_low and 3.33 GHz at ss_passive_low
(legs fed by the bench's ideal bias). One nr bank unit read Iu R / vdd of 0.0365 at ss_cold and
0.0350 at ss_passive_low against 0.04 within 5%, because the nr follower ran out of headroom. With
the nr diode and feed at 44 fins it reads 0.0386 and 0.0391 there. The range misses stand in
signoff/pending.

Pump matching (benches/cp_mismatch.sp, 30 seeds, mismatch drawn, wire 1, mid window):

| corner | 3 sigma up/down, code 3 | code 5 | code 7 | Iu R / vdd, 1 sigma |
|---|---|---|---|---|
| tt | 18.7% | 13.7% | 15.0% | 5.0% |
| ss_hot | 16.1% | 12.7% | 14.2% | 4.7% |
| ff_cold | 20.9% | 15.0% | 16.2% | 5.2% |

Band legs (loop bench's 30 seeds, code 7, vctrl at mid in the stand-alone runs of
`python3 -m komring.mismatch`): the band 7 to 8 step reads 1.57 nominal steps at +3 sigma at tt
and 1.45 at ss_hot, against 1.5. Taken over each seed's own band 7 current it reads 1.32 and
1.27. The bias's spread (13.7% sigma on every leg at tt) scales all bands alike, which the raw
figure counts and the trim does not mind. At ff_cold the drawn legs find no operating point, so
the step is not measured there.

vpreset (benches/vpreset_settle.sp and benches/vpreset_leak.sp, run on the first loop's blocks,
wire 1 and 2 alike):

| corner | settle lo to hi | settle hi to lo | released leakage, worst |
|---|---|---|---|
| tt | 108.8 ns | 64.3 ns | 0.18 nA |
| ss_hot | 158.0 ns | 94.3 ns | 1.80 nA |
| ff_cold | 69.0 ns | 40.7 ns | 0.31 nA |
| ff_hot_low (crossing) | 69.0 ns | 41.7 ns | 3.00 nA |

## Control logic layout

komring_ctrl goes through the kit's stock OpenROAD flow by flow/run (doc/logic.md, "Layout").
It is the only part of komring that is placed and routed. The analog blocks stay schematics with
estimated wire loads.

| figure | value |
|---|---|
| cell area | 380 um2, 44% of the core |
| cells without fill, of which flops | 3368, 317 |
| clocks | ref_clk 250 MHz, fb_clk 800 MHz |
| worst setup and hold slack, slow library, 5% derate | 0.464 ns, 0.065 ns |
| worst setup and hold slack, fast library, 5% derate | 0.877 ns, 0.019 ns |
| detailed-route violations | 0 |

Run: `signoff sim signoff/komring.toml flow` (routed layout of the logic, 26.2 CPU-minutes). The
worst setup path at both corners is the 12-bit increment of the fb counter at 800 MHz, and the
worst hold path a flop that feeds back to itself (seq.stepped).

![routed komring_ctrl, M2 to M7](logic-layout.png)

## Plots

Each plot is drawn by komring/plots.py from its own transistor runs on the schematic at wire 1
(doc/figures.md gives the runs).

![tuning curves at tt, ss_hot and ff_cold](tuning-curves.png)

![lock transient at tt](lock-transient.png)

![phase noise by source at ss_hot, an estimate from sensitivities and device noise](phase-noise.png)

## Results

| row | unit | tt wire=1 | tt wire=2 | ss_hot wire=1 | ss_hot wire=2 | ff_cold wire=1 | ff_cold wire=2 |
|---|---|---|---|---|---|---|---|
| range_low | GHz | 2.327 | 2.326 | 2.482 | 2.481 | 2.447 | 2.446 |
| range_high | GHz | 5.951 | 5.949 | 5.617 | 5.615 | 6.814 | 6.812 |
| band_overlap | % | 10.22 | 10.22 | 8.223 | 8.224 | 11.67 | 11.67 |
| lock_typical | ps | 6.067 | 4.579 | - | - | - | - |
| lock | ps | 6.067 | 4.579 | 5.487 | 6.709 | 10.39 | 9.131 |
| static_phase_error | ps | 16.03 | 16.01 | 20.03 | 25.55 | 17.68 | 17.58 |
| reference_spur | dBc | -62.2 | -62.37 | -73.99 | -74.84 | -59 | -59.1 |
| supply_jitter | ps | 0.4589 | 0.4535 | 0.1498 | 0.1431 | 0.6878 | 0.6877 |
| power | mW | 2.027 | 2.032 | - | - | - | - |
| model_match | % | 2.825 | 3.185 | 4.024 | 3.901 | 3.92 | 4.373 |
| lock_time | us | 4.192 | 4.192 | 4.464 | 4.464 | 4.464 | 4.464 |
| bandwidth_low | MHz | 7.295 | 7.293 | 7.314 | 7.315 | 7.921 | 7.922 |
| bandwidth_high | MHz | 8.598 | 7.776 | 8.098 | 8.096 | 8.229 | 8.228 |
| phase_margin | deg | 68.6 | 68.6 | 68.23 | 68.23 | 65.98 | 65.98 |
| calibration_bench |  | 0 | 0 | 0 | 0 | 0 | 0 |
| random_jitter | ps | - | - | 1.237 | 1.297 | - | - |
| logic_bench |  | - | - | - | - | - | - |
| logic_reset |  | - | - | - | - | - | - |
| supply_jitter_stretch | ps | 0.4589 | 0.4535 | 0.1498 | 0.1431 | 0.6878 | 0.6877 |

Rows are judged by `signoff run signoff/komring.toml`; every figure above is on the schematic
(ASAP7 models, estimated wire loads of 0.15 fF a local net times `wire`) except five model rows
(lock_time to calibration_bench), which come from the loop model fitted to the schematic at that
corner, and random_jitter. random_jitter is an estimate from sensitivities and device noise
(charge kicks, .noise at the cycle's bias points and the loop fitted at the corner), not the
jitter of a simulated run (doc/noise.md). power and lock_typical are judged at tt alone and
random_jitter at ss_hot alone. logic_bench and logic_reset read 0 failures and 0 unknown outputs
(17 cocotb cases against the tt fit kept as a test case; they are judged once, with no corner, so
the table has no column for them). The flow rows are not built, and `signoff/pending` lists them
with every other open item and its reason. The margins follow below.

Every figure in the table comes from one run: `.ci/run` of commit 34f57b8 on a clean clone with an
empty HOME, which passed its tests (355 passed, 2 expected failures), ended SIGNOFF OPEN with only
the three flow rows open, and caught all three faults (fault-logic, fault-circuit-model and
fault-circuit). It took 90 minutes wall (89.9) and 544 CPU-minutes on 8 cores: tests 3.7 minutes,
spec check 60, faults 26. fault-circuit read band_overlap at -3.6 to -0.4% at all six settings. Per
run, the loop bench took 47.8 to 51.9 CPU-minutes (closed loop 27.6 to 29.5), osc 7.4 to 9.8, model
7.5 to 8.8, noise 15.0 and 15.2, and logic 2.6.

Beside the rows, the same loop runs give: mean edge error over the read window -4.8 to +6.4 ps,
drift -0.3 to +1.8 ps, residual frequency error at the start within 9.7 ppm, the 3-sigma phase
offset of 30 mismatch seeds 11.5 to 19.8 ps, Iu R / vdd 5.0 to 6.1% sigma, and the band 7 to 8
step 1.57 (tt) and 1.45 (ss_hot) nominal steps at +3 sigma (1.32 and 1.27 over each seed's own
band 7 current; not measured at ff_cold, where the drawn legs solve only through a temperature
sweep that the bench's CPU budget does not yet hold). The osc bench reads the bands on the clean
ring supply, with nr held at the bias's own operating point. On one shared nr line its 32 rings had
read 5.5 to 9.1% fast at tt, because the supply ramp kicked nr more with every ring
(doc/failures/osc-shared-nr-kick.md).

## Margins

Each row's worst figure over the corners at wire 1 and at wire 2, and its margin to the limit (limit
minus figure for a ceiling, figure minus limit for a floor, in the row's unit). The logic's rows have no wire setting and stand in both columns, and
random_jitter is the noise bench's estimate. No row's margin
shrinks by more than half from wire 1 to wire 2. static_phase_error loses the most, from 20.0 to
14.4 ps at ss_hot, where the lock run's mean edge error reads -4.8 ps against -3.1 ps and the
3-sigma offset of the 30 seeds 19.8 ps against 16.5 ps.

<!-- margins: generated by python3 -m komring.margins, do not edit by hand -->

Run: `.ci/run` of commit 34f57b8 on a clean clone with an empty HOME, schematic (the model rows from the model fitted to it).

| row | limit | worst, wire 1 | margin, wire 1 | worst, wire 2 | margin, wire 2 |
|---|---|---|---|---|---|
| range_low | at most 3 GHz | 2.482 | +0.5179 | 2.481 | +0.519 |
| range_high | at least 5 GHz | 5.617 | +0.6175 | 5.615 | +0.6151 |
| band_overlap | at least 3 % | 8.223 | +5.223 | 8.224 | +5.224 |
| lock_typical | at most 100 ps | 6.067 | +93.93 | 4.579 | +95.42 |
| lock | at most 100 ps | 10.39 | +89.61 | 9.131 | +90.87 |
| static_phase_error | at most 40 ps | 20.03 | +19.97 | 25.55 | +14.45 |
| reference_spur | at most -30 dBc | -59 | +29 | -59.1 | +29.1 |
| supply_jitter | at most 6 ps | 0.6878 | +5.312 | 0.6877 | +5.312 |
| supply_jitter_stretch (stretch) | at most 4 ps | 0.6878 | +3.312 | 0.6877 | +3.312 |
| power | at most 12.5 mW | 2.027 | +10.47 | 2.032 | +10.47 |
| model_match | at most 20 % | 4.024 | +15.98 | 4.373 | +15.63 |
| lock_time | at most 5 us | 4.464 | +0.536 | 4.464 | +0.536 |
| bandwidth_low | at least 6 MHz | 7.295 | +1.295 | 7.293 | +1.293 |
| bandwidth_high | at most 14 MHz | 8.598 | +5.402 | 8.228 | +5.772 |
| phase_margin | at least 50 deg | 65.98 | +15.98 | 65.98 | +15.98 |
| calibration_bench | at most 0 | 0 | +0 | 0 | +0 |
| random_jitter | at most 5 ps | 1.237 | +3.763 | 1.297 | +3.703 |
| logic_bench | at most 0 | 0 | +0 | 0 | +0 |
| logic_reset | at most 0 | 0 | +0 | 0 | +0 |
| flow_slack_slow | at least 0 ns | not run | - | not run | - |
| flow_slack_fast | at least 0 ns | not run | - | not run | - |
| flow_violations | at most 0 | not run | - | not run | - |

<!-- end of margins -->
