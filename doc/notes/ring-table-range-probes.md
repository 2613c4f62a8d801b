# Range probes of the ring table

The model's ring table is built at the range that the sequencer's range search keeps. `build_table` in `tools/ring_table.py` first measures band 8 at code 512 at every range 0 to 7 (`range_probes`), runs the search on those probes from range 4 (`range_search` in `tools/ring_figures.py`) and then makes the idac sweep, the band sweep, the code step and every anchor at the kept range. The probes are written to ring_ranges.csv beside ring_table.csv, with the columns range, f_hz and kept, where kept is 1 on the kept range alone. The model scales the table by the ratio of two probes when it runs at another range.

## Cause

The first version switched the idac's range lines every segment of one run, as the band sweep switches the band, on the ring with the idac and the bias block. A switch changes the number of units in the idac's reference diode, and the reference node then moves on the bias block's current. At typ, one range up from range 3, the ring ran 14.3% below its settled frequency 1 ns after the switch, 3.4% below after 8 ns and still 0.56% below after 14 ns (a run of the table's deck with 25 ns segments, schematic idac and bias, extracted ring). At 1.44 CPU s a simulated ns for that deck, eight ranges settled to 0.5% would cost about 200 CPU s, so such a run does not fit in the model bench.

## Fix

The probes take the DC current that the idac and the bias block give the ring's diode at code 512, one sweep point a range (`range_currents`: the idac's steering core with its gates at their rails, as in the idac's DC sweep, within 1e-5 of the whole cell with its decoder at typ). One run then feeds the ring those currents in turn on an ideal source, from range 0 up, without the loads. The ring settles about twice as fast after a rise of its current as after a fall, so every switch rises by one range. A 5 ns run at range 4 gives the period that sizes the segments. Range 0 starts from the running pattern and is measured from 10 ns, and every later range from 8 ns after its switch, over 1.25 periods.

In a run of the same deck with 16 ns segments at typ, a reading over 1.5 periods 8 ns after the switch lay 0.24% below the settled one at range 1, 0.09% at range 4 and 0.01% at range 7. Neighbouring ranges are 21 to 23% apart in frequency, so that error can move the search only within 0.24% of a tie, where either range serves the band and code searches about equally well.

The probe at the kept range is checked against the idac itself: the code step on the idac (see the note on the ring's settling) starts at band 8 and code 512 at the kept range, and its frequency before the step must lie within 0.5% of the probe. The bench fails otherwise.

## Results

From `signoff sim signoff/gauro.toml model --corner CORNER -j 1` on the working tree over commit dae7f3b, with the idac and bias blocks as they stood during this work (schematic idac, bias, slicers and demux, extracted ring), band 8 at code 512:

| Range | typ (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|
| 0 | 226.4 | 233.6 | 216.8 |
| 1 | 276.6 | 281.3 | 267.1 |
| 2 | 342.0 | 342.2 | 332.9 |
| 3 | 421.2 | 413.2 | 415.0 |
| 4 | 508.5 | 487.9 | 509.2 |
| 5 | 612.4 | 571.4 | 626.2 |
| 6 | 729.4 | 656.6 | 764.1 |
| 7 | 847.3 | 732.0 | 911.3 |

The search kept range 4 at all three corners, after probing ranges 4, 2 and 3 at typ and fast and ranges 4, 6, 5 and 3 at slow. The idac's own run at range 4 read 671 ppm (typ), 1486 ppm (slow) and 386 ppm (fast) above the probe, which is the probe's shortfall 8 ns after its switch. The crossed corners were not run.
