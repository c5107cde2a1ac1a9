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
band legs of repeated units mirrored from the bias, plus a degenerated tuning pair that steers two
tails of the same units between the foot and the ring supply, vctrl against vref (vdd/2). The
bias feeds the units with a weak-inversion Vgs over R current that falls with temperature, so a
part locked cold stays inside its control window as the die warms. komring_ctrl (rtl/) starts the bias and the ring, searches the band, trims the pump DAC
against the measured oscillator gain, checks that the band reaches the target and watches for
lock. It is the only part that is placed and routed, by the kit's stock OpenROAD flow.

## Results

<!-- results table: python3 -m komring.table build/signoff/komring/spec/values.csv -->
| row | unit | tt wire=1 | tt wire=2 | ss_hot wire=1 | ss_hot wire=2 | ff_cold wire=1 | ff_cold wire=2 | ss_cold wire=1 | ss_cold wire=2 | ff_hot wire=1 | ff_hot wire=2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | GHz | 2.403 | 2.402 | 2.595 | 2.594 | 2.52 | 2.519 | - | - | - | - |
| range_high | GHz | 6.114 | 6.112 | 5.82 | 5.818 | 6.972 | 6.969 | - | - | - | - |
| band_overlap | % | 9.702 | 9.704 | 7.611 | 7.613 | 11.19 | 11.18 | - | - | - | - |
| lock_typical | ps | 7.573 | 6.193 | - | - | - | - | - | - | - | - |
| lock | ps | 7.573 | 6.193 | 3.418 | 3.136 | 10.92 | 9.65 | - | - | - | - |
| static_phase_error | ps | 22.38 | 22.49 | 25.49 | 28.65 | 21.04 | 20.77 | - | - | - | - |
| reference_spur | dBc | -64.43 | -64.59 | -74.38 | -76.89 | -61.23 | -61.39 | - | - | - | - |
| supply_jitter | ps | 0.4469 | 0.4435 | 0.1471 | 0.1396 | 0.715 | 0.7125 | - | - | - | - |
| power | mW | 2.035 | 2.04 | - | - | - | - | - | - | - | - |
| model_match | % | 3.437 | 3.647 | 1.526 | 1.675 | 4.895 | 4.266 | - | - | - | - |
| lock_time | us | 4.464 | 4.464 | 4.464 | 4.464 | 4.464 | 4.464 | - | - | - | - |
| bandwidth_low | MHz | 7.397 | 7.419 | 7.31 | 7.308 | 7.852 | 7.853 | - | - | - | - |
| bandwidth_high | MHz | 8.76 | 8.406 | 8.12 | 7.994 | 9.315 | 8.111 | - | - | - | - |
| phase_margin | deg | 68.63 | 68.64 | 68.22 | 68.29 | 65.9 | 65.9 | - | - | - | - |
| calibration_bench |  | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - | - |
| random_jitter | ps | - | - | 1.229 | 1.295 | - | - | - | - | - | - |
| range_low_3sigma | GHz | 2.831 | 2.829 | 2.961 | 2.959 | 3.042 | 3.041 | 1.958 | 1.957 | 4.524 | 4.522 |
| range_high_3sigma | GHz | 5.18 | 5.179 | 5.071 | 5.069 | 5.808 | 5.807 | 3.689 | 3.688 | 7.798 | 7.795 |
| band_overlap_crossing | % | - | - | - | - | - | - | 10.45 | 10.45 | 8.076 | 8.075 |
| supply_jitter_stretch | ps | 0.4469 | 0.4435 | 0.1471 | 0.1396 | 0.715 | 0.7125 | - | - | - | - |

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
range_low_3sigma holds at tt, ss_hot and ss_cold and is missed at ff_cold (3.04 GHz) and ff_hot
(4.52 GHz). range_high_3sigma holds at four corners and is missed at ss_cold (3.69 GHz). The osc
bench draws 30 fixed seeds of the bias's and legs' mismatch at DC. With the nr diode, feed and
follower drawn as repeated units their spread is a common scale of 3.7 to 7.2% at 1 sigma, against
9 to 20% with the single diode and feed before. Before any mismatch, band 0 starts at 4.00 GHz at
ff_hot and band 15 stops at 4.52 GHz at ss_cold, so the crossings need the bias share that falls
with temperature and re-weighted legs, which are not drawn yet. Both rows stand in
`signoff/pending` with every other open item and its reason. doc/datasheet.md gives each row's margin at wire 1 and wire 2.

Every figure in the table comes from one run: `.ci/run` of commit df0276d on a clean clone with an
empty HOME. It passed its tests (454 passed) and ended SIGNOFF OPEN with only range_low_3sigma and
range_high_3sigma open. All four faults were caught:

- fault-logic failed one cocotb case;
- fault-circuit-model read bandwidth_high at 15.2 to 21.2 MHz;
- fault-circuit read band_overlap_crossing at -3.6 and -2.9%;
- fault-layout read -0.149 ns of slack at the slow corner.

The run took 65 minutes wall on 8 cores, with nothing else on the host (spec check 49.3 minutes,
faults 15.7). Its benches took 431 CPU-minutes, 18.4 closed-loop runs of 23.4 CPU-minutes each
(python3 -m komring.timing). Per run, the loop bench took 35.8 to 38.7 CPU-minutes, osc 4.0 to 7.4,
model 6.0 to 7.7, noise 9.4 and 10.0, the flow 16.0 (6.8 minutes wall on four threads) and logic
2.1. The 90-minute bound is met, and the 18-run bound is missed by 0.4 runs (`signoff/pending`).

Beside the rows, the same loop runs give a mean edge error over the read window of -2.3 to +6.1 ps,
a drift of -0.6 to +0.3 ps, a residual frequency error at the start within 1.9 ppm, a start
frequency error of the closed loop's own ring over its first ripple period of -14.2 to -5.8 ppm,
and a 3-sigma phase offset of the 30 mismatch seeds of 16.1 to 25.1 ps. The edge error settles
within 1 ps of the window's mean in 10 cycles at ff_cold, 12 at tt and 12 and 15 at ss_hot, against
a target of 10 (`signoff/pending`). The band 7 to 8 step reads 1.42 (tt) and 1.37 (ss_hot) nominal
steps at +3 sigma, against 1.5, or 1.34 and 1.38 over each seed's own band 7 current. The noise
bench puts the locked output at -103.9 dBc/Hz at 1 MHz and -107.9 dBc/Hz at 10 MHz at ss_hot,
wire 1 (doc/noise.md, doc/phase-noise.png).

At the crossings run outside CI (doc/crossings.md), every block works. The ring's range misses 3.0
to 5.0 GHz at ff_hot_low and ss_passive_low as well as at the two crossings in the limits, and the
nr unit current passes its 5% at ff_hot_low and ff_passive_high. These stand in `signoff/pending`.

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
