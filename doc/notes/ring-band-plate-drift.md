# Ring frequency creeps at a held code

The slow lane of the CI run of commit fb121db held a steady phase offset with its code about 2 LSB below the model's integral (note "Slow lane holds a static phase offset"). Reading that lane's waveform, the ring ran at 500.14 to 500.28 MHz at code 542 in the first 25 ns, at 500.33 rising to 500.56 MHz at code 544 from 45 to 115 ns, and at 500.07 to 500.27 MHz at code 540 after 140 ns. So the frequency at a held code rose by several hundred ppm over the run.

Runs outside CI at the slow corner, from the model bench's anchor deck of that CI run (band 14, code 542), stretched to 150 ns. They were hand-edited decks in a scratch folder outside the project that was not kept, so no committed target makes them again:

| Run | Circuit | 10 to 20 ns | 140 to 150 ns |
|---|---|---|---|
| whole idac, slicers, demux and front end as in the lane | first ring | 500.14 MHz | 500.32 MHz |
| ideal current source | first ring | 500.14 MHz | 500.35 MHz |
| ideal current source | each band plate tied to 0.57 V through an ideal 2 MΩ | 502.42 MHz | 502.47 MHz |
| ideal current source | band switches moved to the node side (NMOS and PMOS) | 472.86 MHz | 472.83 MHz |
| ideal current source | equalising NMOS from each plate to its node, gate on the band bit | 492.32 MHz | 492.32 MHz |

In the first of these the idac's current stayed within 0.01% of 110.92 µA and iout within 2 µV, so the idac did not drift.

## Cause

A band unit that is switched off leaves its capacitor's bottom plate floating. The plate follows its ring node through the MIM capacitor and dips about 0.9 V below vss, where the off switch's channel and junction conduct and charge it up. Each period it gains less charge, so the plate's level, and with it the capacitance that the node sees, approaches its steady state only over microseconds. The DC operating point at the start of every run places the plate at the node's rail, so every run measures the ring while it creeps, and the longer the run the faster the ring. The model's table (16 ns anchors) and the lane's snapshot (24 ns) were taken early, and the 190 ns lane ran faster than both.

## Fix

Each of the 32 plates gets a minimum NMOS to its own ring node, with its gate on the band bit, so it conducts only while the unit is off. In the low half of every period it ties the plate to the node, and the plate then follows the node without reaching the switch's junction. Its charge is set within one period of a start or a band change. The switch junction and the new device now load the node directly in the low half, which makes the ring about 2% slower at the same current (band 14 at slow needs code 609 instead of 542 for 500 MHz). The bands still cover 450 to 550 MHz at slow (`signoff sim signoff/gauro.toml ring --corner slow` on the cells committed in cb99f36, schematic, 563.6 MHz at the top, run folder not kept). Moving the switches to the node side also stopped the creep but cost 5.5% of frequency, and a 2 MΩ bias resistor for each plate would take more area than the ring.
