# Ring nodes carried a full-width track each

The first ring layout (180.6 x 47.1 um, DRC and LVS clean) ran every ring node on its own metal 5 track over the whole row of stages, and every gate took its input through a metal 3 line that crossed all eight tracks, so that the nodes had equal wiring. Extracted with parasitics "c", each node carried about 35 fF of wiring (34.1 to 34.9 fF), of which the tracks and gate lines were about 18 fF and the wiring inside the half stage about 16.5 fF. The ring table of the ring bench on that extracted ring at the slow corner (a run outside the project that was not kept, whose restart run then passed the bench's 15-minute limit on a loaded machine) topped out at 440.7 MHz against 563.6 MHz for the schematic, 22% slower.

## Cause

Equal wiring was reached by giving every node the length of the longest one. The crossed link from stage 3 back to stage 0 spanned the whole row, so the longest node was as wide as the block.

## Fix

The four stage pairs are placed two by two, stages 0 and 1 above and 3 and 2 mirrored below a band that carries the phase lines. In each pair the p half is mirrored so that the latch and main devices of both halves face each other, and every node is tapped at its core. A node runs on one metal 5 track from its driver to its partner's latch gate and the next stage's input gate, either along its row or with a metal 5 trunk to the row below, and the crossed link from stage 3 to stage 0 is one of the two links between the rows. The band between the rows is set so that a link between the rows is about as long as one along a row. The phase lines run the full width of the band to its left edge between grounded shields, and the band plates' top metal is two strips instead of a slab.

Extracted from `signoff extract` on the reworked layout, each node carries 21.7 to 22.3 fF and each phase line 12.0 to 12.3 fF. The part inside the half stage is about 14.7 fF and is now the larger share. Most of it is drawn by the devices themselves (drain fingers beside the source fingers fed by the starving devices, the top metal over the band plates, the band's equaliser bar and the node's metal 3 column from the band plates down to the phase buffer), so the 8 fF aimed at would need a new floorplan of the half stage.

At the slow corner the extracted ring (`signoff sim` with the ring bench) ran from 279.6 to 524.6 MHz over its bands, against 563.6 MHz at the top band for the schematic, and covered 74.6 % of 450 to 550 MHz. The frequency must still be retuned, for example with the starving units, which the layout takes from one table. Neither the first layout nor the reworked 16 and 4 unit layout was committed, and the runs on them were made in folders outside the project that were not kept, so no committed target makes the figures of this note so far again.

The ring was then retuned rather than redrawn again: every stage starving device went from 16 to 20 units and every latch starving device from 4 to 5, with the bias diode unchanged, which raises every stage's current by a quarter at the same DAC code. The redrawn 20 and 5 unit layout (note "Starving fingers overflowed the half stage") extracted at 21.56 to 21.96 fF a node, and its ring bench at the slow corner (`signoff sim signoff/ring.toml ring --corner slow` on the files of commit 34b632e, extracted ring, run folder not kept, and the same band edges at slow in the CI run of commit 15ba1dc) covered 100% of 450 to 550 MHz with bands from 351.8 to 655.3 MHz. The price is a lower slope d ln f / d ln I at slow (0.73 to 0.76 against 0.79 to 0.82) and a slower code step (7.7 ns to 90% at slow), both on the pending list.
