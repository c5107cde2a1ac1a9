# komring datasheet

komring is a 3.0 to 5.0 GHz integer-N charge-pump PLL on the ASAP7 predictive FinFET models at
0.7 V. This is the first closed loop: every analog block is drawn as transistors and the loop is
closed in ngspice at each corner. The control logic, the loop model and the noise bench come later,
so calibration is replaced in the loop bench by presets that the bench finds on transistors.

## Changes from the published loop

The published loop is the 1.8 V current-starved ring PLL of "Development of a general-purpose
time digitizer using a phase-locked loop" (Nagoya University, 2015), section 2.2.

| published | komring | reason |
|---|---|---|
| 33-stage ring, each stage starved by its own foot | 5 stages on one shared current foot, with a rail capacitor across the ring | a core clock needs rate, not taps, and a current-fed ring rejects supply ripple |
| foot gated by the control voltage | base and binary band legs mirrored from the bias, plus a source-degenerated tuning leg on vctrl | 16 bands, and an oscillator gain the loop can take |
| simple pump, control voltage stopped at 0.72 V | current-steering pump, cascoded sources, dump node held at vctrl, 4-bit DAC | compliance over the control window at 0.665 V, and a trimmable gain |
| filter partly off chip, 3 kHz bandwidth | series R-C1 with shunt C2 on chip (8 kOhm, 18 pF, 0.62 pF) | 6 to 14 MHz bandwidth |
| synchronous divide-by-32 counter | TSPC divide-by-2, then a programmable counter of 6 to 10 retimed by its clock | N = 12 to 20 from a 250 MHz reference |
| none | beta-multiplier bias driving a servo that puts a fraction of vdd across a filter-type resistor | Iu R / vdd is a resistor ratio, so the trim needs to absorb only the oscillator gain |

## Blocks

| block | ports | transistors | notes |
|---|---|---|---|
| bias | vdd vss en nb pb nr | 104 | beta multiplier, servo, 16-device pb and nb banks, nr bank of four ring-leg shapes |
| pfd | vdd vss ref fb up upb dn dnb | 44 | two reset flip-flops and a NAND, delayed reset for about 30 ps of overlap |
| cp | vdd vss en up upb dn dnb d0 d1 d2 d3 nb pb vctrl | 190 | every current-setting position is 16 repeated devices |
| lpf | vctrl vc1 vss | 0 | R 8k x rscale, C1 18p x cscale, C2 = C1/29 |
| vpreset | vdd vss hold_lo hold_mid hold_hi vctrl vc1 | 16 | ladder taps at 37, 50 and 63% of vdd |
| vco | vddr vss en nr vctrl b0 b1 b2 b3 tap | 27 | current-fed five-stage ring |
| vcobuf | vdd vss tap clkout divclk | 12 | AC-coupled self-biased first stage |
| div2 | vdd vss clk rstb q | 14 | TSPC |
| divn | vdd vss clk rstb m0 m1 m2 m3 fb | 72 | divide by M = 6 to 10, output retimed |

## How the loop bench runs

The loop bench (`python3 -m komring.bench loop`, run by signoff at each corner and wire setting)
works on the transistor netlist that signoff hands it, in four steps.

1. Presets. The ring, buffer and bias run at mid-window for all 16 bands, and the band nearest
   4.0 GHz is taken. Its gain between the hold taps sets the DAC code so that (code+1) Kv is
   near 22.4 GHz/V, the product that gives about 9 MHz of bandwidth at N = 16.
2. Lock voltage. Three copies of ring, buffer and div2 run open loop at vctrl values 4 mV
   apart, with 10 mV of 50 MHz ripple on vddr, over two ripple periods at the closed loop's
   step. A straight line through them gives the vctrl of 4.0 GHz on average.
3. Start. A short run of the whole loop with no reference edge measures how far the supply ramp
   leaves vctrl below the lock voltage once R C2 has settled (about a mV at tt, the charge that
   the gates and switches on the filter take during the ramp). A second run starts both filter
   capacitors that much higher and gives the time of the first divided edge after the dividers
   leave reset at 20 ns.
4. Closed loop, with the reference edge 50 ps after that first divided edge, for 48 reference
   cycles at a maximum step of 1.23 ps (203 steps an output cycle). The rows are read over the
   last 32 cycles.

The plan gave the first 16 cycles 50 steps an output cycle. ngspice cannot change its maximum
step within one transient, and a hand-over to a second run through the node voltages (with
`uic`) lost divided edges at tt, so the whole run takes the fine step.

Transistors of the same model and size whose terminals are the same nets are merged into one
device with their fins summed, and so are identical two-device stacks, which takes the loop from
about 460 to about 280 transistors. BSIM-CMG scales current and charge with the fin count, so at
zero mismatch the merged netlist is the same circuit; `tests/test_netlist.py` compares the
operating points of the merged and unmerged bias and ring at tt and ss_hot. Runs that draw
mismatch must use the netlist as written.

The supplies ramp from zero over 300 ps at the start of every bench. Newton did not find the
operating point of held rings at full supply (every node read NaN), while from zero supply the
held state is reached in the transient. en rises at 1.5 ns.

## Results

The loop's rows and their status are in the README's table, with the run that made each figure.
Block figures below come from the block testbenches in benches/, on the schematic.

vpreset (benches/vpreset_settle.sp and benches/vpreset_leak.sp, wire 1 and 2 gave the same):

| corner | settle lo to hi | settle hi to lo | released leakage, worst |
|---|---|---|---|
| tt | 108.8 ns | 64.3 ns | 0.18 nA |
| ss_hot | 158.0 ns | 94.3 ns | 1.80 nA |
| ff_cold | 69.0 ns | 40.7 ns | 0.31 nA |
| ff_hot_low (crossing) | 69.0 ns | 41.7 ns | 3.00 nA |

The settling limit is 200 ns to within 1 mV and the leakage limit 10 nA. The other blocks'
testbenches were run while they were drawn; their figures are not yet collected here.

