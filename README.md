# komring

komring is a 3.0 to 5.0 GHz integer-N charge-pump PLL for the core clock of a many-core
accelerator, on the ASAP7 predictive FinFET models at 0.7 V (0.665 to 0.735 V), -40 to 125 C.
It carries the current-starved ring PLL of the master's thesis "Development of a general-purpose
time digitizer using a phase-locked loop" (Nagoya University, 2015, chapter 2) from 1.8 V to this
process. A 250 MHz reference and N = 12 to 20 give 3.0 to 5.0 GHz in 500 MHz steps.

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

The ring is current-fed. Its five inverters share a virtual ground that the foot feeds, and a
rail capacitor across the ring holds the ring's own supply, so ripple on vddr lands across the
foot's output resistance rather than across the inverters. The foot is a base leg and four binary
band legs of repeated units mirrored from the bias, plus a source-degenerated tuning leg on
vctrl. komring_ctrl (rtl/) starts the bias and the ring, searches the band, trims the pump DAC
against the measured oscillator gain, checks that the band reaches the target and watches for
lock. It is the only part that is placed and routed, by the kit's stock OpenROAD flow.

## Results

<!-- results table: python3 -m komring.table build/signoff/komring/spec/values.csv -->
| row | unit | tt wire=1 | tt wire=2 | ss_hot wire=1 | ss_hot wire=2 | ff_cold wire=1 | ff_cold wire=2 | ss_cold wire=1 | ss_cold wire=2 | ff_hot wire=1 | ff_hot wire=2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | GHz | 2.403 | 2.402 | 2.595 | 2.594 | 2.52 | 2.519 | - | - | - | - |
| range_high | GHz | 6.114 | 6.112 | 5.82 | 5.818 | 6.972 | 6.969 | - | - | - | - |
| band_overlap | % | 9.702 | 9.704 | 7.611 | 7.613 | 11.19 | 11.18 | - | - | - | - |
| lock_typical | ps | 6.566 | 5.163 | - | - | - | - | - | - | - | - |
| lock | ps | 6.566 | 5.163 | 4.888 | 8.906 | 9.786 | 8.514 | - | - | - | - |
| static_phase_error | ps | 16.6 | 16.37 | 19.4 | 29.03 | 17.79 | 17.21 | - | - | - | - |
| reference_spur | dBc | -62.44 | -62.55 | -73.93 | -75.28 | -58.87 | -59.02 | - | - | - | - |
| supply_jitter | ps | 0.4416 | 0.436 | 0.1475 | 0.1455 | 0.7038 | 0.6991 | - | - | - | - |
| power | mW | 2.035 | 2.04 | - | - | - | - | - | - | - | - |
| model_match | % | 2.803 | 2.771 | 3.954 | 4.14 | 4.347 | 3.959 | - | - | - | - |
| lock_time | us | 4.464 | 4.464 | 4.464 | 4.464 | 4.464 | 4.464 | - | - | - | - |
| bandwidth_low | MHz | 7.397 | 7.419 | 7.31 | 7.308 | 7.852 | 7.853 | - | - | - | - |
| bandwidth_high | MHz | 8.76 | 8.406 | 8.12 | 7.994 | 9.315 | 8.111 | - | - | - | - |
| phase_margin | deg | 68.63 | 68.64 | 68.22 | 68.29 | 65.9 | 65.9 | - | - | - | - |
| calibration_bench |  | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - | - |
| random_jitter | ps | - | - | 1.229 | 1.295 | - | - | - | - | - | - |
| range_low_3sigma | GHz | 3.489 | 3.488 | 3.371 | 3.37 | 4.01 | 4.009 | 2.605 | 2.604 | 5.17 | 5.168 |
| range_high_3sigma | GHz | 3.65 | 3.648 | 4.126 | 4.125 | 3.54 | 3.539 | 2.117 | 2.117 | 6.394 | 6.392 |
| band_overlap_crossing | % | - | - | - | - | - | - | 10.45 | 10.45 | 8.076 | 8.075 |
| supply_jitter_stretch | ps | 0.4416 | 0.436 | 0.1475 | 0.1455 | 0.7038 | 0.6991 | - | - | - | - |

| row | unit | run | value |
|---|---|---|---|
| flow_slack_fast | ns | tt | 0.0185 |
| flow_slack_slow | ns | tt | 0.0654 |
| flow_violations |  | tt | 0 |
| logic_bench |  | tt | 0 |
| logic_reset |  | tt | 0 |

Rows are judged by `signoff run signoff/komring.toml`. Every figure above is on the schematic
(ASAP7 models, estimated wire loads of 0.15 fF a local net times `wire`), except these:

- lock_time to calibration_bench come from the loop model fitted to the schematic at that corner.
- random_jitter is an estimate from sensitivities and device noise (charge kicks, .noise at the
  cycle's bias points and the loop fitted at the corner), not the jitter of a simulated run
  (doc/noise.md).
- logic_bench and logic_reset are the logic's RTL in Icarus, around the model fitted at tt and kept
  as a test case (17 cocotb cases and the reset test).
- The flow rows come from the routed layout of komring_ctrl, the only part that is placed and
  routed, at the slow and fast library corners with a 5% derate (doc/logic.md, "Layout").

power and lock_typical are judged at tt alone and random_jitter at ss_hot alone. ss_cold and ff_hot
are the crossings of the specification's ranges, where the range rows alone are judged.
range_low_3sigma is missed at four of the five corners (it holds at ss_cold) and
range_high_3sigma at four (it holds at ff_hot). The osc bench draws 30 fixed
seeds of the bias's and legs' mismatch at DC, and their spread is a common scale of 9 to 20% at
1 sigma, which comes from the single diode and feed of the bias's nr branch. Before any mismatch,
band 0 starts at 4.00 GHz at ff_hot and band 15 stops at 4.52 GHz at ss_cold. Both rows stand in
`signoff/pending` with every other open item and its reason. doc/datasheet.md gives each row's margin at wire 1 and wire 2.

Every figure in the table comes from one run: `.ci/run` of commit 27afcf9 on a clean clone with an
empty HOME. It passed its tests (393 passed, 2 expected failures) and ended SIGNOFF OPEN with only
range_low_3sigma and range_high_3sigma open. All four faults were caught:

- fault-logic failed one cocotb case;
- fault-circuit-model read bandwidth_high at 15.2 to 21.2 MHz;
- fault-circuit read band_overlap_crossing at -3.6 and -2.9%;
- fault-layout read -0.149 ns of slack at the slow corner.

The run took 99.3 minutes wall on 8 cores: tests 2.9, spec check 76.0 and faults 20.3. For its first
45 minutes three loop bench runs on a copy of the project shared the host, so its wall time reads
long. The landing CI of commit fcda477, with the same loop, took 89.7 minutes. Its benches took 559 CPU-minutes, 21.6 closed-loop runs of 25.9 CPU-minutes each. Per run, the
loop bench took 43.0 to 46.2 CPU-minutes, osc 6.5 to 12.1, model 6.5 to 8.7, noise 12.4 and 12.0,
the flow 24.5 (10.1 minutes wall on four threads) and logic 2.4. The 90-minute bound is missed in
this run and the 18-run bound in both, and `signoff/pending` says where the time goes.

Beside the rows, the same loop runs give a mean edge error over the read window of -7.0 to +5.7 ps,
a drift of -0.2 to +1.8 ps, a residual frequency error at the start within 10.6 ppm, and a 3-sigma
phase offset of the 30 mismatch seeds of 10.2 to 25.8 ps. The band 7 to 8 step reads 1.72 (tt) and
1.56 (ss_hot) nominal steps at +3 sigma, or 1.32 and 1.27 over each seed's own band 7 current. The
noise bench puts the locked output at -103.9 dBc/Hz at 1 MHz and -107.9 dBc/Hz at 10 MHz at ss_hot,
wire 1 (doc/noise.md, doc/phase-noise.png).

At the crossings run outside CI (doc/crossings.md), every block works. The ring's range misses 3.0
to 5.0 GHz at ff_hot_low and ss_passive_low as well as at the two crossings in the limits, and these
stand in `signoff/pending`.

## Getting started

Two commands do all the set-up on a fresh machine that has the tools listed below.

```
make loop     # the tt closed loop on transistors, with its table
make test     # every test of the measurements, the model, the logic and the benches
```

`make loop` runs `signoff sim signoff/komring.toml loop --corner tt`, which calibrates band and
DAC code on transistors, searches the lock voltage and runs the closed loop at wire = 1 and 2.
`make osc` runs the oscillator bench, `make noise` the random-jitter estimate at ss_hot,
`make flow` komring_ctrl through the stock OpenROAD flow, `make footnoise` the foot-noise bench,
`make bringup` the loop on behavioural blocks with the transistor blocks swapped in one at a time,
and `make signoff` the whole sign-off as CI runs it.
Outside CI, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (doc/crossings.md), and `make plots` draws the figures of doc/figures.md
from their own runs.

## Tools

- `signoff`, the project's sign-off command, which this project needs and does not contain. Only
  `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means every miss is listed in
  `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT`.
- OpenROAD, Yosys (with read_slang) and KLayout, and the kit's stock OpenROAD flow under
  `$FLOW_HOME` (default /opt/orfs/flow) for the logic's layout. `make layout-picture` draws the
  routed block with the KLayout module of the kit's Python (`$PYTHON_EXE`).
- Icarus Verilog 13 (`iverilog` in /usr/local/bin) and cocotb 2 from PyPI for the logic's benches.
- Python 3 with numpy, scipy, pytest, cocotb and matplotlib (`requirements.txt`, installed by the make targets).

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `komring.sp` is the top level |
| benches/ | ngspice decks of the benches and block testbenches, and the behavioural models of the bring-up loop |
| rtl/ | komring_ctrl and its submodules (SystemVerilog) |
| flow/ | the logic's OpenROAD flow: configuration, constraints, the per-corner slack report and the layout picture |
| tb/ | the logic's Icarus reset test and cocotb bench with the loop model as its plant |
| komring/ | bench scripts (osc, loop, model, noise, logic, flow, mismatch, crossings), measurements, the loop model, netlist merge, plots and the margin table |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests; cases/ holds inputs written here, faults/ the planted faults |
| doc/ | datasheet, design review, logic, model, noise and crossing notes, figures, design-failure notes |
