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

| row | limit | status |
|---|---|---|
| lock_typical (tt, wire 1 and 2) | at most 100 ps | see the note below the table |
| range_low, range_high, band_overlap | 3.0 and 5.0 GHz, 3% | pending: the oscillator grid stops at ff_cold (Newton, every node NaN) |
| lock, reference_spur, supply_jitter | 100 ps, -30 dBc, 6 ps | pending: the loop bench stops at ff_cold in its first grid |
| power (tt) | at most 12.5 mW | from the tt loop run |
| static_phase_error | at most 40 ps | pending: needs the 30-seed mismatch run at every corner |
| model, noise, logic and flow rows | | pending: not built yet |

Runs made while drawing the loop (tt, wire 1, schematic unless it says otherwise):

| run | what it gave |
|---|---|
| bring-up loop, all nine blocks behavioural | locked: worst edge error 21.0 ps, mean 4.8 ps, drift -1.7 ps, period jitter 2.3 ps pp, spur -63.9 dBc (behavioural models, not the schematic) |
| transistor loop, first 16 cycles of a run with a later step hand-over | edge error from -50 ps to +28 ps while vctrl recovered from the supply ramp's 3.7 mV dip; the hand-over then lost divided edges, so no window was read |
| transistor loop bench, CPU | presets 8.3, lock search 11.9, start 1.0, first 16 cycles 4.6, last 32 cycles 23.9 CPU-minutes (the split run above) |

LOOP_NOTE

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
