# Slow lane holds a static phase offset

In the CI run of commit fb121db (`signoff run signoff/gauro.toml`, schematic, divided idac), the lane at the slow corner failed its hold test with every bit correct. The model handed over band 14 with the integral at 541.9 codes and the code register at 542. The table read 500.158 MHz there and the lane's snapshot of the free ring 17 ppm less, so the table and the static ring agree at the start code.

The samplers started 0.115 UI late. The loop voted late for twelve updates with the code at 544, pulled the phase through zero at about 117 ns, and from 141 ns on voted early at every update with the code at 540 and 541. Over those seven updates the phase error stayed between −0.062 and −0.065 UI, so the ring at code 540 ran at the far end's frequency. The mean of the last eight updates was −0.058 UI against a limit of 0.054 UI (half the model's dither of 0.068 UIpp plus 0.02 UI). All 286 compared bits were correct.

## Cause

In closed loop the lane's ring needs a code about 2 LSB (about 600 ppm) below the one at which the static ring matches the far end. The proportional kick of 2 LSB then only just holds the frequency, the votes stay early, and the samplers sit at a fixed offset. The integral moves 4/256 of an LSB at each update, so it would take about 128 updates (1 µs) to walk the 2 LSB, while the lane runs 22.

Why the ring runs faster in the lane than in the snapshot at the same code was not traced. The snapshot and the table's anchor run are both measured within 24 ns of their start, and the divided idac is slow to reach its final current after a start or a code step (note "Idac code-step settling, third attempt"). A ring measured before the idac has settled would read slow, and the lane's ring, running for 190 ns, would then need a lower code. A snapshot run of 60 ns at code 542, compared with its first 24 ns, would confirm or rule this out.

At typ the same lane held (−0.059 UI at the first update, −0.0003 UI over the last eight) and at fast it held (−0.082 to +0.006 UI) in the same CI run. The typ trace (`doc/plots/training_trace.png`, drawn from that run) shows the same pattern, with the code at the integral less the kick (551 against 553) for most of the run, but there the start offset was early and the pull-in ended near zero phase.

## Fix

The lane's waveform traced the cause to the ring, not the idac: the off band units' bottom plates floated and charged up over the run, so the ring ran faster at a held code the longer it ran (note "Ring frequency creeps at a held code"). With an equalising NMOS on every plate, the lane at the slow corner (`signoff sim signoff/gauro.toml lane --corner slow` on the cells committed in cb99f36, schematic, run folder not kept) started 0.072 UI late at band 15 and code 463, pulled in through zero at about 125 ns, turned back from -0.033 UI and ended at -0.001 UI, with 0 errors in 286 bits and the hold test passed.
