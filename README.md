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

The ring is current-fed. Its five inverters share a virtual ground that the foot feeds, and a
rail capacitor across the ring holds the ring's own supply, so ripple on vddr lands across the
foot's output resistance rather than across the inverters. The foot is a base leg and four binary
band legs of repeated units mirrored from the bias, plus a source-degenerated tuning leg on
vctrl. komring_ctrl (rtl/) starts the bias and the ring, searches the band, trims the pump DAC
against the measured oscillator gain, checks that the band reaches the target and watches for
lock.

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
with every other open item and its reason. doc/datasheet.md gives each row's margin at wire 1 and
wire 2.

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

The noise bench puts the locked output at -103.8 dBc/Hz at 1 MHz and -107.8 dBc/Hz at 10 MHz at
ss_hot, wire 1. The loop filter's resistor gives 41 to 45% of the jitter's variance, the foot legs
28 to 31%, the ring's own devices 20 to 26% and the pump 3 to 4% (doc/noise.md,
doc/phase-noise.png).

At the crossings of the specification's ranges, run outside CI (doc/crossings.md), every block
works, but the ring's range misses 3.0 to 5.0 GHz at ss_cold, ff_hot_low and ss_passive_low, and
the nr bank's current is 9 to 13% low at the two slow crossings. These stand in signoff/pending.

## Getting started

Two commands do all the set-up on a fresh machine that has the tools listed below.

```
make loop     # the tt closed loop on transistors, with its table
make test     # every test of the measurements, the model, the logic and the benches
```

`make loop` runs `signoff sim signoff/komring.toml loop --corner tt`, which calibrates band and
DAC code on transistors, searches the lock voltage and runs the closed loop at wire = 1 and 2.
`make osc` runs the oscillator bench, `make noise` the random-jitter estimate at ss_hot,
`make footnoise` the foot-noise bench, `make bringup` the loop on behavioural blocks with the
transistor blocks swapped in one at a time, and `make signoff` the whole sign-off as CI runs it.
Outside CI, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (doc/crossings.md), and `make plots` draws the figures of doc/figures.md
from their own runs.

## Tools

- `signoff`, the project's sign-off command, which this project needs and does not contain. Only
  `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means every miss is listed in
  `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT`.
- Icarus Verilog 13 (`iverilog` in /usr/local/bin) and cocotb 2 from PyPI for the logic's benches.
- Python 3 with numpy, scipy, pytest, cocotb and matplotlib (`requirements.txt`, installed by the make targets).

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `komring.sp` is the top level |
| benches/ | ngspice decks of the benches and block testbenches, and the behavioural models of the bring-up loop |
| rtl/ | komring_ctrl and its submodules (SystemVerilog) |
| tb/ | the logic's Icarus reset test and cocotb bench with the loop model as its plant |
| komring/ | bench scripts (osc, loop, model, noise, logic, mismatch, crossings), measurements, the loop model, netlist merge, plots and the margin table |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests; cases/ holds inputs written here, faults/ the planted faults |
| doc/ | datasheet, design review, logic, model, noise and crossing notes, figures, design-failure notes |
