# vcobuf: a pass gate in place of the NAND

## Seen

With the gate drawn as a NAND of ungated and enable, the held-foot ring deck of the osc and model
benches stopped with "timestep too small" at ff_cold when clk_en was tied high from the start
(trouble at node en, at the ring's kick). The NAND's inner node switches very fast as the gate
opens, and eight rings open together at the kick.

## Fix in the tree

The rings of those decks are read on divclk with clk_en low, so the gate stays shut there
(komring/bands.py, ring_deck). The CI run of commit 834892b passed with the NAND gate.

## Not adopted in this stop

The patch beside this note draws the gate as a pass gate from ungated to the spine driver's input,
with a pull-down while off and an 8-fin inverter after it (51 transistors against 49). Run on the
buffer's bench at eight corners (python3 -m komring.crossings --blocks vcobuf, schematic, wire 1) it
gave no clkout edge with clk_en low, and a shortest band 15 pulse of 0.423 to 0.490 of a period at
seven corners and 0.350 at ss_passive_low, where the NAND gives 0.370 and the ungated buffer 0.389.
It was not run in the loop, osc or model benches, so it was not taken into the CI run.
