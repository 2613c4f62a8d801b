# Lane stand-ins and their swaps

The lane was first closed with behavioural stand-ins for the blocks that had not yet landed, and each was swapped for its transistors as it arrived. The first lane bench, `tools/lane_bench.py` of commit 78ab871, could load a stand-in in place of any block. That bench was replaced by `benches/lane_run.py` in commit d405b63, and the stand-ins were later removed from `lane/` because no bench loaded them. Both remain in the history of commit 78ab871.

Every run below is at the typical corner. Stages 1 to 3 come from `tools/lane_bench.py` of commit 78ab871 and stage 4 from the same bench in commit 5fe2fb6. That bench is no longer in the project and its run folders were not kept, so no committed target makes these figures again.

| Stage | Transistors | Stand-ins | Run and result |
|---|---|---|---|
| 1 | rx_term, ctle, bias, slicer, rx_logic_io | ring, idac, demux | ring sweep with the loop opened: the stand-in ring ran at the band frequencies it was given, and the deck, rawfile and figure code worked end to end. A band step took over 4 minutes of CPU because ngspice's default maximum step (the print step, 2 ps) was in force, so the step was raised to 25 ps. |
| 2 | as 1, with ring and idac | demux | ring sweep, bands 5 to 11 at code 512, then bands 6 to 12 after a ring change: band 9 at 507 MHz and band 10 at 538 MHz, code slope 130 to 210 ppm a code between codes 416 and 608. A pre-run of the whole lane from a DC operating point left the ring latched (see the note on lane ring start-up). |
| 3 | every block | none | pre-run of the lane's start-up at band 9, code 512 with the supply ramped: the ring ran at 508.5 MHz (1.7% above the far end's 500.15 MHz), the CTLE output eye was 0.83 UI wide with 620 mV of differential height, and three successive demux words matched the PRBS7 sent before the frequency error slipped a bit. Energy over 30 to 44 ns came to 2.4 pJ/bit. The run cost 600 s of CPU for 45 ns. |
| 4 | every block | none | pre-runs at band 9, codes 413, 457, 493 and 512 and band 10, code 457 (see the note on the ring frequency measured outside the lane), then band 11, code 439 at 499.21 MHz. The whole lane at band 11, code 445 ran for about 180 ns of its 200 ns before the bench's 40-minute limit on ngspice stopped it, so no figure was printed. The logic's trace shows its PRBS checker synchronised at 87 ns with no error up to 175 ns. |
