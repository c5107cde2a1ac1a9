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

RESULTS_TABLE

RESULTS_NOTES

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
