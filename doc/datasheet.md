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
| bias | vdd vss en nb pb nr | BIAS_COUNT | beta multiplier, servo, 16-device pb and nb banks, nr bank of four ring-leg shapes |
| pfd | vdd vss ref fb up upb dn dnb | PFD_COUNT | two reset flip-flops and a NAND, delayed reset for about 30 ps of overlap |
| cp | vdd vss en up upb dn dnb d0 d1 d2 d3 nb pb vctrl | CP_COUNT | every current-setting position is 16 repeated devices |
| lpf | vctrl vc1 vss | 0 | R 8k x rscale, C1 18p x cscale, C2 = C1/29 |
| vpreset | vdd vss hold_lo hold_mid hold_hi vctrl vc1 | VPRESET_COUNT | ladder taps at 37, 50 and 63% of vdd |
| vco | vddr vss en nr vctrl b0 b1 b2 b3 tap | VCO_COUNT | current-fed five-stage ring |
| vcobuf | vdd vss tap clkout divclk | VCOBUF_COUNT | AC-coupled self-biased first stage |
| div2 | vdd vss clk rstb q | DIV2_COUNT | TSPC |
| divn | vdd vss clk rstb m0 m1 m2 m3 fb | DIVN_COUNT | divide by M = 6 to 10, output retimed |

## How the loop bench runs

The loop bench (`python3 -m komring.bench loop`, run by signoff at each corner and wire setting)
works on the transistor netlist that signoff hands it, in four steps.

1. Presets. The ring, buffer and bias run at mid-window for all 16 bands, and the band nearest
   4.0 GHz is taken. Its gain between the hold taps sets the DAC code so that (code+1) Kv is
   near 22.4 GHz/V, the product that gives about 9 MHz of bandwidth at N = 16.
2. Lock voltage. Three copies of ring, buffer and div2 run open loop at vctrl values 4 mV
   apart, with 10 mV of 50 MHz ripple on vddr, over two ripple periods at the closed loop's
   step. A straight line through them gives the vctrl of 4.0 GHz on average.
3. Start. A short run of the whole loop finds where the first divided edge falls after the
   dividers leave reset, and how far the supply ramp pulls vctrl down; the closed loop starts
   vctrl that much higher so that it sits at the lock voltage once the ramp is over.
4. Closed loop, with the reference edge 50 ps late, 48 reference cycles. The first 16 cycles
   run with a maximum step of 2.9 ps (86 steps an output cycle), and the node voltages at their
   end start a second run at 1.23 ps (203 steps an output cycle) for the last 32. The rows are
   read over those 32 cycles.

Two things are done for CPU time, and both are exact at zero mismatch. Transistors of the same
model and size whose terminals are the same nets are merged into one device with their fins
summed, and so are identical two-device stacks; BSIM-CMG scales current and charge with the fin
count, and `komring/netlist.py` is checked against the unmerged bias and ring by a test. The
ngspice maximum step cannot change within one transient, so the hand-over between the two runs
goes through the node voltages, with `uic`.

The supplies ramp from zero over 300 ps at the start of every bench. Newton did not find the
operating point of held rings at full supply (every node read NaN), while from zero supply the
held state is reached in the transient. en rises at 1.5 ns and the dividers leave reset at 2.5 ns.

## Results

RESULTS_SECTION
