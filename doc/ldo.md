# The ring's regulator (circuits/ldo.sp)

`.subckt ldo vin vss en byp bypass nb vout`. Bench: `python3 -m komring.ldo --corner X` (decks
benches/ldo_*.sp), signoff bench `ldo`.

## Choice

An output-dominant loop: Cout 300 pF (ideal, `{300p*cscale}`), crossover 35 to 454 MHz over the
bench's cases, an NMOS-pair amplifier of 0.24 to 0.43 mA whose load (mirror plus 4 kOhm resistors) sits on vin,
so the pass gate follows vin at 50 MHz and its pole sits above the crossover. Not a DC-only loop on
0.5 nF: that could not have settled a band step or started in 200 ns. Measured, not estimated: the step
settles within 1 mV in under 3 ns and the rejection at 50 MHz is 21 to 31 dB.

## Design and sizes

| part | size |
|---|---|
| pass device | slvt PMOS, 500 units of 4 fins (2000 fins), offset 15 mV/sqrt(500) |
| Cout | 300 pF x cscale |
| amplifier tail | 160 nb bank columns (four slvt of 160 fins in series), about 0.28 mA at tt, switch aon = en and not bypass |
| pair | 2 x 256 slvt units of 1 fin; feedback (vout x 0.700) on the diode side, reference on the output side |
| load | mirror of 2 x 64 slvt PMOS units of 2 fins on vin, with 4 kOhm from each side to vin |
| reference | vin x 0.6196 (20.2k over 32.9k) through Rf 8 MOhm, Cref 2 pF: 16 us (10.2 us at the fast corners). byp closes a 64-fin slvt bypass: a 25 ns start ramp |
| reference switch | the divider is switched on by rdy, which falls once a copy of 8 nb columns carries current |
| vout target | 0.885 vin (a drop of 76 to 85 mV before the load's share) |
| pass gate controls | 8-fin lvt PMOS to vin with en low; two series 32-fin slvt NMOS (bypass, en) to vss for the direct ring |

Capacitance of the block: Cout 300 pF, Cref 2 pF, the divider's 70 fF: 302.1 pF, or 30,210 um2 at
10 fF/um2 of MOS capacitor. The rest of the PLL's capacitance is counted in doc/datasheet.md.

## Figures

Runs of commit 0b8358e (the circuit and decks as committed there), `python3 -m komring.ldo --corner X`,
wire 1, one corner at a time. Worst over band 0's bottom and band 15's top loads and Cout at 0.8 and
1.2 of 300 pF; at tt and ss_cold also over the amplifier's offset at the 3-sigma ends of vout's spread
over 30 seeds (ldo's own mismatch, nb held at the nominal bias's level).

| figure | limit | tt | ss_cold | ff_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| load band 0 / band 15 (mA) | | 1.618 / 4.913 | 1.341 / 4.418 | 2.229 / 7.033 | 1.133 / 3.241 | 1.827 / 5.154 |
| search step, band 8 to 12 (mA) | | 3.419 to 4.263 | 3.060 to 3.820 | 4.883 to 6.092 | 2.271 to 2.822 | 3.617 to 4.490 |
| rejection at 50 MHz (dB) | >= 12 | 23.4 | 26.3 | 28.7 | 21.2 | 21.9 |
| gain max 1 kHz to 1 GHz (dB) | <= 0 | -1.01 | -1.06 | -1.07 | -0.98 | -1.00 |
| phase margin (deg) | >= 45 | 72.8 | 66.1 | 63.1 | 86.8 | 83.5 |
| crossover (MHz) | | 96 to 256 | 118 to 297 | 194 to 454 | 35 to 106 | 58 to 179 |
| drop (mV) | <= 120 at ss_cold | 107.7 | 100.6 | 99.7 | 100.6 | 106.1 |
| start to 1% (ns) | <= 200 | 122.2 | 174.2 | 78.4 | 174.0 | 78.9 |
| inrush peak (mA) | < 20 | **28.9** | **24.3** | **56.6** | 10.8 | **25.8** |
| settle after the step within 1 mV (ns) | <= 100 | 0.75 | 0.44 | 0.26 | 2.68 | 1.51 |
| quiescent (mA) | <= 0.5 | 0.310 | 0.238 | 0.407 | 0.249 | 0.426 |
| noise at 1 MHz (nV/rtHz) | | 26.8 | 25.9 | 21.9 | 32.5 | 27.7 |
| vout sigma / 3 sigma (mV) | | 3.09 / 9.26 | 2.94 / 8.83 | - | - | - |
| drop at vout's low / high end (mV) | | 107.7 / 90.1 | 100.6 / 83.7 | - | - | - |
| rejection at vout's low / high end (dB) | | 27.3 / 23.4 | 30.9 / 26.3 | - | - | - |
| CPU minutes of the run | < 1.5 | 0.71 | 0.74 | 0.23 | 0.29 | 0.22 |

## Open: the inrush

The inrush misses at four corners (24 to 29 mA at tt, ss_cold and ff_hot, 56.6 mA at ff_cold, against 20). Cause, read from the start deck's waveforms at tt: the
NMOS pair carries no current while the reference is under its threshold (about 0.2 V), so vout stays at
zero while its target climbs to about 0.29 V; when the pair wakes, the loop catches up at the pass
device's full current. Tried: switching the reference divider on only once nb carries current (rdy),
which removed an earlier 32 mA catch-up after the bias's start; a slower rdy (0.5 pF on it), which did
not help. Not yet tried: holding the pass gate's swing during the start (a clamp enabled by byp), or a
reference that starts at the pair's threshold with vout precharged by a current-limited path.
