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
band legs mirrored from the bias, plus a source-degenerated tuning leg on vctrl.

## Results

Status of the first closed loop. The loop is drawn in transistors throughout and the bench
runs it at each corner; what each run gave so far is below, and `signoff/pending` holds every
row that is not met, with its reason.

| row | limit | tt w1 | tt w2 | ss_hot w1 | ss_hot w2 | ff_cold w1 | ff_cold w2 | status |
|---|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 2.134 | 2.126 | 2.353 | 2.340 | no run | 2.257 | pending: ff_cold w1 stops |
| range_high (GHz) | at least 5.0 | 5.728 | 5.708 | 5.396 | 5.377 | no run | 6.559 | pending: ff_cold w1 stops |
| band_overlap (%) | at least 3 | 21.3 | 21.3 | 18.1 | 18.2 | no run | 24.0 | pending: ff_cold w1 stops |
| lock_typical, lock: worst edge error (ps) | at most 100 | 12.9 | 10.5 | 2.6 | 6.3 | no run | 21.3 | lock_typical met; lock pending: ff_cold w1 stops |
| mean edge error (ps), not yet a row | | 9.5 | 7.1 | 0.8 | -2.8 | no run | 15.3 | static_phase_error needs mismatch |
| reference_spur (dBc) | at most -30 | -68.4 | -68.7 | -67.1 | -67.0 | no run | -61.1 | pending: ff_cold w1 stops |
| supply_jitter (ps pp) | at most 6 (4 stretch) | 0.50 | 0.48 | 0.20 | 0.21 | no run | 0.71 | pending: ff_cold w1 stops |
| power (mW) | at most 12.5 | 0.370 | 0.376 | | | | | met at tt |
| static_phase_error | at most 40 ps | | | | | | | pending: needs the 30-seed mismatch run at every corner |
| model, noise, logic and flow rows | | | | | | | | pending: not built yet |

Every figure in the table is from a whole `signoff run` on a clean clone (the .ci/run of commit
c10fc81, whose circuits and benches are those of this tree), on the schematic: the osc bench for
the first three rows and the loop bench (N = 16, reference 50 ps late, 48 cycles, 10 mV 50 MHz
ripple on vddr, read over the last 32 cycles) for the rest. Each loop bench took 33 to 36 CPU-minutes, 21
to 24 of them in the closed loop (212 ns at 1.23 ps); the ss_hot loop at wire = 2 took 33.2
CPU-minutes (33.3 wall) in that run, with the machine shared by the other bench runs rather than
on a core of its own. The osc bench took 15 to 17 minutes a run. That run ended SIGNOFF FAIL on
one item alone: signoff took power_mw = 0.376 for a figure printed without its unit prefix. It is
in mW, and the loop bench now says so with as_printed; the whole run was not repeated after that. The same runs gave local Kv at the lock band of 4.2 to
5.8 GHz/V (Kv/f 1.1 to 1.4 /V), local slope within 0.95 to 1.08 of the trim's secant, supply
sensitivity 0.004 to 0.07 (df/f over dV/V), and no missing divider edge at band 0 low and band 15
high with the ripple. At ff_cold with wire = 1 the grid stops within 1 ns (every node NaN), so the
rows that cover every corner stay pending.

Runs made while drawing the loop (tt, wire 1, schematic unless it says otherwise):

| run | what it gave |
|---|---|
| bring-up loop, all nine blocks behavioural | locked: worst edge error 21.0 ps, mean 4.8 ps, drift -1.7 ps, period jitter 2.3 ps pp, spur -63.9 dBc (behavioural models, not the schematic) |
| transistor loop, first 16 cycles of a run with a later step hand-over | edge error from -50 ps to +28 ps while vctrl recovered from the supply ramp's 3.7 mV dip; the hand-over then lost divided edges, so no window was read |
| transistor loop bench, CPU | presets 8.3, lock search 11.9, start 1.0, first 16 cycles 4.6, last 32 cycles 23.9 CPU-minutes (the split run above) |

The drift between the two halves of the read window was -1.5 ps (tt, wire 1), -1.4 ps (tt, wire 2)
+0.4 ps (ss_hot, wire 1), +0.6 ps (ss_hot, wire 2) and -4.2 ps (ff_cold, wire 2), and vctrl started within 0.02 mV of the lock voltage found open loop.

Schematic figures come from transistors with the ASAP7 models and estimated wire loads of 0.15 fF
a local net times `wire`. No random jitter is given: the noise bench is not built, and the jitter
of a noiseless run is not random jitter.

## Getting started

Two commands do all the set-up on a fresh machine that has the tools listed below.

```
make loop     # the tt closed loop, with its table
make test     # the measurement and bench tests
```

`make loop` runs `signoff sim signoff/komring.toml loop --corner tt`, which finds the band, DAC
code and lock voltage on transistors and then runs the closed loop at wire = 1 and 2. `make osc`
runs the oscillator bench, `make bringup` the loop on behavioural blocks with the transistor blocks
swapped in one at a time, and `make signoff` the whole sign-off as CI runs it.

## Tools

- `signoff`, the project's sign-off command, which this project needs and does not contain. Only
  `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means every miss is listed in
  `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy and pytest (`requirements.txt`, installed by the make targets).

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `komring.sp` is the top level |
| benches/ | block testbenches (ngspice decks) and the behavioural models of the bring-up loop |
| komring/ | bench script (`bench.py`), measurements (`measure.py`), netlist merge, bring-up runner |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements and bench functions |
| doc/ | datasheet, design review, bring-up notes, design-failure notes |
