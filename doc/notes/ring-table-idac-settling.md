# Ring settling from the idac's code step

The model advances its ring towards the frequency of a new code as a first-order response, with the time constant ring_settle_s that `build_table` writes to ring_settle.txt and `read_settle` returns. The model bench took that time constant from a step of an ideal current source at the end of the table's mid-scale sweep (1.92 ns at typ, 2.18 ns at slow and 1.71 ns at fast, from the table's functions of commit dae7f3b on the netlists of this work), and the review of the drawn ring found about 1.9 ns at slow against about 3.3 ns with the idac (case V4). The ideal source leaves out the idac's decoder, its buses and its output node, which recover for several ns after a unit moves.

## Fix

The step is now made on the idac itself. At band 8 and the range that the search keeps, the ring runs without the loads on the idac, its bias block and its ten code buffers, from the ring's state in the probe run at the same current, and the code steps from 512 to 576 once the idac has settled from the start, 6 ns plus 2.25 periods in. From that state the idac settles to within about 100 ppm in 6 ns at typ, against 10 ns from the running pattern. The ring is measured over 2.25 periods before the step and over 2.25 periods from 14 ns after it. The same run gives the slope d ln f / d ln I of the table from the DC currents at the two codes, so the sweep no longer ends with a step of its own.

The step is judged by its phase lag (`step_lag`). Each phase is counted along a line through its rising edges in either window, and both lines are taken to the instant of the step. The cycles between them, over the step in frequency, are the time that the ring lost against an instant step, which is the time constant of a first-order response with the same lag. A response with a dead time and a slow tail therefore enters the model with its whole lag, which the 10 to 90% time alone would leave out. The judge fails when the frequency moves against the code step, when it still moves by more than 2% of the step between the halves of the settled window, when the windows are out of order, or when the step is under 0.1%.

## Results

From `signoff sim signoff/gauro.toml model --corner CORNER -j 1` on the working tree over commit dae7f3b (schematic idac, bias, slicers and demux, extracted ring), code 512 to 576 at band 8 and range 4:

| Corner | ring_settle_s | 10 to 90% time constant | time to 10% | model dither | lock time |
|---|---|---|---|---|---|
| typ | 4.53 ns | 2.67 ns | 2.03 ns | 0.080 UIpp | 74.1 µs |
| slow | 4.99 ns | 2.87 ns | 2.30 ns | 0.063 UIpp | 75.7 µs |
| fast | 4.27 ns | 2.12 ns | 2.10 ns | 0.105 UIpp | 74.2 µs |

The lag is longer than the review's 3.3 ns at slow because it counts the dead time of about 2 ns and the tail. The first windows were 4 ns long, and at slow, where the ring ran 487 MHz before the step, a phase rose only once in one of them, so the windows are now sized in periods. The settled window first started 12 ns after the step. At slow the frequency still rose by 435 ppm between its halves there, 3% of the step, and the judge failed, so the window now starts 14 ns after the step.
