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
| range_low | GHz | 2.528 | 2.527 | 2.61 | 2.609 | 2.788 | 2.787 |
| range_high | GHz | 6.397 | 6.395 | 5.884 | 5.881 | 7.587 | 7.585 |
| band_overlap | % | 8.846 | 8.849 | 7.407 | 7.407 | 9.535 | 9.526 |
| lock_typical | ps | 9.583 | 8.008 | 4.212 | 1.709 | - | - |
| lock | ps | 9.583 | 8.008 | 4.212 | 1.709 | - | - |
| static_phase_error | ps | 18.81 | 18.71 | 19.16 | 20.1 | - | - |
| reference_spur | dBc | -68.19 | -68.49 | -80.62 | -81.02 | - | - |
| supply_jitter | ps | 0.4521 | 0.4468 | 0.1492 | 0.1406 | - | - |
| power | mW | 2.029 | 2.035 | 1.606 | 1.612 | - | - |
| model_match | % | 5.036 | 4.692 | 2.648 | 2.887 | - | - |
| lock_time | us | 4.192 | 4.192 | 4.464 | 4.464 | 4.464 | 4.464 |
| bandwidth_low | MHz | 7.295 | 7.293 | 7.314 | 7.315 | 7.921 | 7.922 |
| bandwidth_high | MHz | 8.598 | 7.776 | 8.098 | 8.096 | 8.229 | 8.228 |
| phase_margin | deg | 68.6 | 68.6 | 68.23 | 68.23 | 65.98 | 65.98 |
| calibration_bench |  | 0 | 0 | 0 | 0 | 1 | 1 |
| random_jitter |  | - | - | - | - | - | - |
| logic_bench |  | - | - | - | - | - | - |
| logic_reset |  | - | - | - | - | - | - |
| supply_jitter_stretch | ps | 0.4521 | 0.4468 | 0.1492 | 0.1406 | - | - |

Rows are judged by `signoff run signoff/komring.toml`; every figure above is on the schematic
(ASAP7 models, estimated wire loads of 0.15 fF a local net times `wire`) except the last six
model rows, which come from the loop model fitted to the schematic at that corner. power and
lock_typical are judged at tt alone. logic_bench and logic_reset read 0 failures and 0 unknown
outputs (17 cocotb cases against the tt fit kept as a test case). random_jitter and the flow rows
are not built, and `signoff/pending` lists every row above that is not met with its reason.

The runs behind the figures:

- osc, model and logic rows: a `signoff run` of commit aff866f on a clean clone with an empty HOME
  (osc 16.8 to 21.7 CPU-minutes a run, model 8.3 to 9.5, logic 3.1). That run was stopped once its
  spec check had finished, because its loop bench had a fault in the model comparison, so it
  judged no fault.
- loop rows at tt and ss_hot: `signoff sim signoff/komring.toml loop` at each corner, on clean
  clones of commit 75cac76 (later commits move the benches' printing into one function and change no figure). Each run took 65 to
  67 CPU-minutes, 35 of them in the closed loop and 8 to 9 in the model comparison.
- At ff_cold, wire 1, the same loop bench stops in seed 19 of its 30-seed mismatch run (the pump
  deck finds no operating point), so no loop row has a figure there. At ff_cold, wire 2, the same
  bench finished in 77.9 CPU-minutes and met every loop row: lock 12.3 ps, static phase error
  19.4 ps, spur -64.1 dBc, 0.67 ps pp, model_match 5.8% (these figures are not in the table). The lock run itself had
  finished: read outside signoff from its waveform, it gave a worst edge error of 13.6 ps, a mean
  of 8.2 ps, a spur of -63.7 dBc, 0.68 ps pp of period jitter and 2.49 mW.
- The band frequencies of the osc bench read high by a bench artifact (its rings share one nr line,
  whose start the supply ramp kicks more with every ring). The model bench's band table, within
  0.1 to 0.4% of a lone free-running ring, gives 2.34 to 5.96 GHz at tt and 2.51 to 5.64 GHz at
  ss_hot, which still meet range_low and range_high.

No random jitter is given: the noise bench is not built, and the jitter of a noiseless run is not
random jitter. The ring's own phase noise is estimated at -86.7 to -83.7 dBc/Hz at 1 MHz at ss_hot
from its impulse sensitivity and device noise (doc/noise-ring.md). A whole CI run is expected to
take about 100 minutes wall on 8 cores, over the 90-minute aim, because the loop bench takes 65 CPU-minutes a run.

## Getting started

Two commands do all the set-up on a fresh machine that has the tools listed below.

```
make loop     # the tt closed loop on transistors, with its table
make test     # every test of the measurements, the model, the logic and the benches
```

`make loop` runs `signoff sim signoff/komring.toml loop --corner tt`, which calibrates band and
DAC code on transistors, searches the lock voltage and runs the closed loop at wire = 1 and 2.
`make osc` runs the oscillator bench, `make footnoise` the foot-noise bench, `make bringup` the
loop on behavioural blocks with the transistor blocks swapped in one at a time, and `make signoff`
the whole sign-off as CI runs it.

## Tools

- `signoff`, the project's sign-off command, which this project needs and does not contain. Only
  `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means every miss is listed in
  `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT`.
- Icarus Verilog 13 (`iverilog` in /usr/local/bin) and cocotb 2 from PyPI for the logic's benches.
- Python 3 with numpy, scipy, pytest and cocotb (`requirements.txt`, installed by the make targets).

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `komring.sp` is the top level |
| benches/ | ngspice decks of the benches and block testbenches, and the behavioural models of the bring-up loop |
| rtl/ | komring_ctrl and its submodules (SystemVerilog) |
| tb/ | the logic's Icarus reset test and cocotb bench with the loop model as its plant |
| komring/ | bench scripts (osc, loop, model, logic, mismatch), measurements, the loop model, netlist merge |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests; cases/ holds inputs written here, faults/ the planted faults |
| doc/ | datasheet, design review, logic and model notes, noise notes, design-failure notes |
