# Cost of the ring table at the kept range

The range probes and the code step on the idac add two runs to the model bench's ring table, and the code step runs on the idac, its bias block and its code buffers, which cost about four times as much a simulated ns as the ring on an ideal source (1.5 against 0.36 to 0.41 CPU s in runs of the table's deck at typ). The bench's budget is 5 CPU minutes a corner.

## Savings

The following runs were taken out or shortened.

- The start run on the ideal idac is gone. The band sweep starts from the ring's state in the probe run at the kept range and sizes its segments from that probe.
- The band sweep no longer ends with a code step of the ideal idac. The slope d ln f / d ln I comes from the code step on the idac, which the settling needs anyway.
- The nearer band is not run again without the loads when the anchor's code moves by 4 codes or fewer. Its frequency is taken along the table instead. Four codes move the ring by about 1200 ppm, so a slope 5% off costs about 60 ppm there.
- Decks without the loads lose the buffers of the slicer trims and the demux reset.
- The code step on the idac starts from the ring's state in the probe run instead of the running pattern, so it waits 6 ns for the idac instead of 10 ns.
- The anchor with the lane's loads starts from the state of its unloaded run and runs 12 ns instead of 16 ns (see the note on the loaded anchor).

## Results

CPU seconds of the ring table, before (the table's functions of commit dae7f3b) and after, each run through its own `characterise` on the same netlists of the model bench (schematic idac, bias, slicers and demux, extracted ring), two runs side by side on a machine with a load of 5 to 9 on 8 cores. The bench's other stages (ctle, responses, slicer search and the model) took 72 to 83 CPU s a corner in the runs after, and are added to give the bench.

| Corner | table before | table after | bench before | bench after |
|---|---|---|---|---|
| typ | 150 | 177 | about 222 | about 249 |
| slow | 129 | 182 | about 207 | about 260 |
| fast | 169 | 241 | about 252 | about 324 |

The whole bench after the change (`signoff sim signoff/gauro.toml model --corner CORNER -j 1`, the idac and bias blocks as they stood later in this work) took 329 CPU s at typ, 267 at slow and 317 at fast, and 335 at typ in a later run on its own, when the idac had grown. The same run read up to 30% apart from one hour to the next on this machine. At fast after the change the table spent 47 CPU s on the probes (5 on the DC currents, 3 on the start run, 39 on the probe run), 15 on the idac sweep, 53 on the band sweep, 45 on the code step, 9 on the two anchors without the loads and 71 on the anchor with the lane's loads.

The fast corner exceeds the budget of 300 CPU s on this machine. It has not been timed on a quiet machine, where the same benches have read about 1.6 times less.
