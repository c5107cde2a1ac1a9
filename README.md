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
 fb ───►└─────┘──────►└──────────┘  │       └─────┘       └────────┘◄─ clk_en
   ▲        dn/dnb       ▲ d[3:0]   │        ▲  ▲ b[3:0]      │ divclk
   │                     │ nb, pb ┌─┴─────┐  │  │             ▼
   │              ┌──────┴─┐      │ lpf   │  │ nr        ┌────────┐ q ┌──────────┐
   │              │ bias   ├──────┼───────┼──┘           │ div2   ├──►│ divn     │
   │              └────────┘      │vpreset│◄─ holds      │ TSPC/2 │   │ /6..10   │
   │                              └───────┘              └────────┘   └────┬─────┘
   └───────────────────────────────────────────────────────── fb ──────────┘ ◄─ m[3:0]

  vddr ──►┌─────┐── vring ──► vco's supply
          │ ldo │◄─ ldo_en, ldo_bypass, byp, nb
          └─────┘
```

The ring runs on its own regulator, ldo, which sits between the vddr pin and the ring's supply
(vring). An NMOS-pair amplifier on vddr, with a tail mirrored from the bias, holds vring at 0.885 of
vddr through a 2000-fin slvt pass device and 300 pF of Cout. Its reference is that fraction of vddr
through a 16 us low-pass, so a fast supply step reaches the ring only as a slow ramp. The loop crosses
over near 100 to 450 MHz on Cout's pole, which gives 21 to 31 dB of rejection at 50 MHz and a band
step settled within 3 ns (doc/ldo.md). The logic's ldo_bypass bit pulls the pass gate to vss for the
direct ring. On the regulated ring the supply jitter at 10 mV falls from 0.41 to 0.050 ps pp at tt,
from 0.13 to 0.053 ps at ss_hot and from 0.63 to 0.15 ps at ff_cold (loop bench, schematic, wire 1,
runs outside CI on this design before its last documentation commits).

The ring is current-fed. Its five inverters share a virtual ground that the foot feeds, and a
rail capacitor across the ring holds the ring's own supply, so ripple on vddr lands across the
foot's output resistance rather than across the inverters. The foot is a base leg and four binary
band legs of repeated units mirrored from the bias, plus a degenerated tuning pair that steers two
tails of the same units between the foot and the ring supply, vctrl against vref (vdd/2). The
bias feeds the units with a weak-inversion Vgs over R current that falls with temperature, so a
part locked cold stays inside its control window as the die warms. komring_ctrl (rtl/) starts the bias and the ring, searches the band, trims the pump DAC
against the measured oscillator gain, checks that the band reaches the target and watches for
lock. It raises clk_en, which lets clkout onto the spine, only once lock is claimed, and drops it
before any restart, so the cores never see the search's clock. It is the only part that is placed
and routed, by the kit's stock OpenROAD flow.

## Results

<!-- results table: python3 -m komring.table build/signoff/komring/spec/values.csv -->
| row | unit | tt wire=1 | tt wire=2 | ss_hot wire=1 | ss_hot wire=2 | ff_cold wire=1 | ff_cold wire=2 | ss_cold wire=1 | ss_cold wire=2 | ff_hot wire=1 | ff_hot wire=2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | GHz | 1.818 | 1.819 | 1.729 | 1.729 | 1.963 | 1.962 | - | - | - | - |
| range_high | GHz | 7.01 | 7.008 | 5.769 | 5.767 | 8.544 | 8.539 | - | - | - | - |
| band_overlap | % | 7.818 | 7.819 | 6.269 | 6.266 | 9.331 | 9.332 | - | - | - | - |
| lock_typical | ps | 6.284 | 4.802 | - | - | - | - | - | - | - | - |
| lock | ps | 6.284 | 4.802 | 2.032 | 0.806 | 12.38 | 10.26 | - | - | - | - |
| static_phase_error | ps | 20.11 | 20.73 | 23.06 | 27.28 | 22.42 | 21.95 | - | - | - | - |
| reference_spur | dBc | -66.29 | -66.61 | -78.93 | -80.38 | -61.19 | -61.7 | - | - | - | - |
| supply_jitter | ps | 0.4104 | 0.3988 | 0.1267 | 0.1267 | 0.634 | 0.6417 | - | - | - | - |
| power | mW | 3.138 | 3.145 | - | - | - | - | - | - | - | - |
| model_match | % | 2.847 | 4.088 | 5.152 | 11.58 | 3.371 | 3.593 | - | - | - | - |
| lock_time | us | 4.192 | 4.192 | 4.192 | 4.192 | 4.464 | 4.464 | - | - | - | - |
| bandwidth_low | MHz | 8.92 | 8.928 | 7.8 | 7.792 | 8.404 | 8.404 | - | - | - | - |
| bandwidth_high | MHz | 10.23 | 10.01 | 9.613 | 9.608 | 11.02 | 11.02 | - | - | - | - |
| phase_margin | deg | 68.43 | 68.49 | 67.21 | 67.21 | 66.48 | 66.48 | - | - | - | - |
| calibration_bench |  | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - | - |
| random_jitter | ps | - | - | 1.178 | 1.204 | - | - | - | - | - | - |
| range_low_3sigma | GHz | 2.097 | 2.098 | 1.968 | 1.968 | 2.288 | 2.287 | 1.648 | 1.647 | 2.711 | 2.71 |
| range_high_3sigma | GHz | 6.572 | 6.572 | 5.432 | 5.43 | 7.966 | 7.961 | 5.73 | 5.728 | 7.603 | 7.601 |
| band_overlap_crossing | % | - | - | - | - | - | - | 8.718 | 8.718 | 7.527 | 7.526 |
| supply_jitter_stretch | ps | 0.4104 | 0.3988 | 0.1267 | 0.1267 | 0.634 | 0.6417 | - | - | - | - |

| row | unit | run | value |
|---|---|---|---|
| flow_slack_fast | ns | tt | 0.0186 |
| flow_slack_slow | ns | tt | 0.0653 |
| flow_violations |  | tt | 0 |
| logic_bench |  | tt | 0 |
| logic_reset |  | tt | 0 |

The table is the `.ci/run` of commit 834892b on a clean clone with an empty HOME: the direct ring,
before the regulator was added. The ring on its regulator has no whole CI run that ended SIGNOFF
PASS yet: the regulator bench's start deck stops at node en at four settings, and the start's inrush
exceeds its 20 mA limit at four corners (`signoff/pending`, komring:spec:ldo_*). Its own figures are
in "Regulated and direct ring" (doc/datasheet.md).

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
are the crossings of the specification's ranges, where the range rows alone are judged. The osc
bench draws 30 fixed seeds of the bias's and legs' mismatch at DC for the 3-sigma rows; their
common spread is 5.6 to 6.7% at 1 sigma at band 0 and 2.8 to 3.0% at band 15. The ring's own
mismatch is not drawn. doc/datasheet.md gives each row's margin at wire 1 and wire 2, and
doc/band-set.md the band set and how its sizes were reached.

That CI run passed its tests (574 passed, 1 expected failure) and ended SIGNOFF PASS, with every
row met at every setting judged. All four faults were caught:

- fault-logic failed one cocotb case;
- fault-circuit-model read bandwidth_high at 17.0 to 24.5 MHz;
- fault-circuit read band_overlap_crossing at -14.0 to -10.6%;
- fault-layout read -0.148 ns of slack at the slow corner.

The run took 60 minutes wall on 8 cores (spec check 47.0 minutes, faults 12.5), with other runs on
the host for much of the spec check. Its benches took 290.9 CPU-minutes, 21.5 closed-loop runs of
13.53 CPU-minutes each (python3 -m komring.timing). Per run, the loop bench took 24.2 to 25.8
CPU-minutes, osc 2.6 to 4.3, model 3.7 to 4.4, noise 9.4 and 9.5, the flow 9.5 and 11.4 and
logic 0.9 and 1.0. The 90-minute bound is met, and the 18-run bound is missed (`signoff/pending`).

Beside the rows, the same runs give:

- a mean edge error over the read window of -0.1 to +7.5 ps and a 3-sigma phase offset of the 30
  mismatch seeds of 15.1 to 26.3 ps;
- settling within 1 ps of the window's mean in 10 cycles at tt, 11 at ss_hot and 45 at ff_cold,
  against 16 (`signoff/pending`);
- a band 7 to 8 step of 1.23 to 1.25 nominal steps at +3 sigma at all three corners, against 1.5;
- trimmed codes of 3 to 8 at ff_cold, 5 to 11 at tt and 7 to 15 at ss_hot over N = 12 to 20;
- the bandwidth over N = 12 to 20 with the pump unit at 3 sigma of its own 30 seeds and each trim
  count at its floor or ceiling: 7.47 to 11.26 MHz at tt, 6.64 to 10.55 MHz at ss_hot and 7.57 to
  12.04 MHz at ff_cold, with a phase margin of at least 65.5 deg (model bench, bw_min_iu_low_mhz,
  bw_max_iu_high_mhz, pm_min_iu_spread_deg; the unit's spread 2.9 to 3.3% at 1 sigma);
- the output clock within 0.0088% of N f_ref in every reference cycle with clk_en high, over every
  cocotb case of the logic's bench (the tt fit), with clk_en low after reset;
- random jitter of 1.18 and 1.20 ps at ss_hot, an estimate (doc/noise.md).

Outside CI, `make warmup`'s runs at tt, ss_hot and ff_cold on this commit put the lock band's vctrl
for 4.0 GHz at -40 and 125 C inside 0.34 to 0.37 V (osc bench at tt and ss_hot), and a part locked
at -40 C and warmed to 125 C over 100 us, or cooled the other way, held lock with the edge error
under 8 ps at all three (model bench, model and cocotb, doc/model.md). Its runs at ss_cold and
ff_hot, and the osc bench's at ff_cold, were not made on this commit. On the band set before the
bias servo and the output gate changed, the osc bench's vctrl stayed inside 0.27 to 0.46 V at all
five corners.

With 50 mV of ripple on vddr, five times the specification's, the ff_cold loop reads 2.73 ps of
supply jitter peak to peak and 23.1 ps of static phase error (`make ripple`, schematic, wire 1,
on the band set of commit 398dc73, before Cvref and Ncg_off changed; 3.28 ps on the earlier band set).
It was not run again on this commit.

At the crossings run outside CI (doc/crossings.md), every block works and the ring covers 3.0 to
5.0 GHz. vref's offset at ss_passive_low and the output gate's shortest pulse at band 15 there
miss, and stand in `signoff/pending` with every other open item.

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
