# Lane run cost

The first lane cost about 13 CPU s a simulated ns at the typical corner (about 1650 devices, nine tenths of the time in the device models) and found its start state by pre-runs of the lane of 9 minutes each, so a corner took far more than the 25 CPU minutes that it may take. The d_cosim devices also made ngspice cut its truncation tolerance (trtol) to 1, which a deck's own option does not override.

The lane now runs no pre-run, and four settings cut the cost of the lane run: `set xtrtol=7` before `run`, the transmitter and aggressors as B sources `v = pwl(time, ...)` whose corners are no breakpoints, the static trim lines on one kit buffer per level, and `.option klu`. A 40 ns lane of the first design (started from a supply ramp, with the first-cut logic) took 175 CPU s with all of them but the shared trim buffers, 4.3 s a ns.

With all four, a 40 ns lane at the typical corner (schematic, band 11, code 445) took 210 CPU s, 5.3 s a ns, and the whole 240 ns lane 1050 s, 4.4 s a ns. With the 24 ns snapshot run of the free ring, the lane stage took 1164 CPU s at typ, 1072 at slow and 1345 at fast, where the lane ran at 5.0 s a ns and the snapshot took 138 s. The snapshot run costs almost as much a ns as the lane, because it holds the slicers and the demux as the ring's loads and the front end for the eye centre.

A B source's `pwl` does not hold its last value past its last point but runs on along the last segment, so a transmitter whose last edge came before the end of the run drove the line to −15 V in a check. Every behavioural transmitter line now ends in a point far past the run that holds its level.

## Fast corner over budget

In a CI run whose commit is not recorded (before commit c8a531b) the lane bench, which runs the model stage first, took 1114, 1014 and 1867 CPU s at typ, slow and fast. The lane stage may take at most 5 CPU s a simulated ns, and with a model stage of 300 s it must stay near 1200 CPU s at fast to fit 25 CPU minutes.

The lane stage at fast was run alone on the fast model's start file (run `fast_base`, commit 8df9052, schematic, band 15, code 461). It took 1407 CPU s: 105 s for the snapshot run, 1298 s for the 240 ns lane run (5.41 s a ns) and 4 s for the stage's own Python. The model stage before it took 520 s (run `fast_model`). Every run named in this section and the next two was made outside CI in a scratch folder outside the project that was not kept. Runs typ, fast_base and the model stages fast_model and slow_model used the files of commit 8df9052, and the others hand-edited decks or versions of `benches/lane_run.py` between commits 8df9052 and fb121db that no commit holds, so no committed target makes their figures again.

ngspice's own statistics (`rusage all`) in a 90 ns lane run at fast (run `fast_v0`) show where the lane run goes:

| Part | Share |
|---|---|
| netlist expansion and parsing | 7 s |
| operating point, 452 iterations | about 29 s |
| transient, 25924 iterations over 5473 timepoints | the rest, 89% of it in the device loads |

The transient step is bounded by the 25 ps maximum and by the truncation error. At fast only a quarter of the accepted steps reach 25 ps and most lie between 15 and 25 ps, and 18% of the timepoints are rejected. The rejections come from the truncation error and not from Newton failures, because a limit of 30 iterations a timepoint (itl4) in place of 10 changed neither the iterations nor the timepoints of a 12 ns run. Each timepoint takes about 4.7 iterations. The later part of a run costs more: run fast_base took 1298 s for 240 ns against 472 s for the first 90 ns of run fast_v0, so its last 150 ns cost about 5.5 s a ns. The likely cause is that the loop had pulled the edge slicers onto the transitions by then, where they resolve small inputs.

The reference clock was a pulse source, whose corners are breakpoints, each followed by a string of short steps. In the 240 ns run at typ (run `typ`), 539 of the 737 steps shorter than 15 ps followed a corner of the reference clock.

The operating point takes dynamic gmin stepping (about 700 iterations at typ and 450 at fast), because the direct Newton fails, and each of its iterations cost about 80 ms at typ against 20 ms in the transient. A profile (perf) of a 2 ns run at typ put 39% of the time in one loop of ngspice that walks the whole node list (8083 equations) and looks each node up in one row of the matrix. This is most likely how ngspice clears the row of an `.ic` node, once for each such node at every iteration of the operating point, and the lane set `.ic` on 179 nodes, 49 of them inside the idac.

## Changes

- The lane runs 40 ns plus 300 UI (190 ns) in place of 40 ns plus 400 UI, which gives 22 loop updates and about 287 compared bits. The stage fails when a run holds fewer than 20 updates.
- The reference clock and por_n are B sources `v = pwl(time, ...)`, like the transmitter.
- The idac's own nets get no `.ic`. They are static at the held code, so the operating point finds them as the snapshot had them.
- The lane deck prints ngspice's statistics (`rusage all`) into `lane.log`, and the stage prints cpu_s_snapshot, cpu_s_lane and cpu_s_python, whose sum is now its cpu_s.

The run length was chosen on run fast_base, whose loop pulled the samplers in slowly from 0.17 UI early. Its figures measured again from the same rawfile cut at earlier ends gave these means of the last eight updates, against a limit of 0.109 UI:

| End of run | Updates | Bits compared | phase_error_end_ui |
|---|---|---|---|
| 150 ns | 17 | 240 | −0.113 (fails) |
| 170 ns | 19 | 280 | −0.101 |
| 180 ns | 20 | 296 | −0.096 |
| 190 ns | 22 | 320 | −0.084 |
| 200 ns | 23 | 336 | −0.078 |
| 240 ns | 28 | 387 | −0.050 |

The lane of run typ, whose ring ran 1382 ppm above the start file, failed at every one of these ends (−0.147 UI at 150 ns, −0.178 UI at 190 ns, against 0.091 UI). A start 3 LSB off the model's code fails the 190 ns run by far (see the note on the drift check of the hold test).

The B sources moved the lane's figures very little. Against the present deck in 90 ns runs at fast from the same snapshot (runs fast_v0 and fast_v1), the ring before the first update ran at 501.2013 MHz against 501.2062 MHz (−10 ppm), the first nine updates' phase errors agreed within 0.0015 UI on a common eye centre and aperture, and the codes were the same. The accepted steps fell by 4% and the iterations by 2%. No tolerance, step or option of the ring changed, so the ring runs as the model's ring table does.

Without the idac's `.ic` (130 nodes in place of 179), a 2 ns lane at typ took 541 iterations of the operating point in place of 702 and about 39 s in place of 67 s for it (runs opref and opidac), while the eight phases' edges moved by less than 1 fs and iout by less than 0.1 µV. In the whole runs the operating point took 541 in place of 702 iterations at typ (runs typ_new and typ_final) but 458 in place of 452 at fast (runs fast_new and fast_final), the ring before the first update moved by less than 1 ppm at typ and by −3 ppm at fast, and the phase errors of the first nine updates agreed within 0.0006 UI at typ and 0.0004 UI at fast. Leaving the bias block's nets free as well saved only about 5 s more and moved the CTLE output by 10 µV, so they are still set.

## Results

Runs of the lane stage alone with this change (schematic, in a copy of commit 8df9052 with this change's `benches/lane_run.py`, on start files from the model bench at the same commit). Runs typ_new, slow_new and fast_new still set `.ic` on the idac's nets, and runs typ_final and fast_final are the final version:

| Corner | Run | Snapshot | Lane run | Python | Stage | Model stage |
|---|---|---|---|---|---|---|
| typ | typ_new | 107 s | 776 s (4.08 s a ns) | 2 s | 885 s | not printed |
| slow | slow_new | 75 s | 768 s (4.04 s a ns) | 2 s | 845 s | 406 s |
| fast | fast_new | 124 s | 1043 s (5.49 s a ns) | 3 s | 1170 s | 520 s |
| typ | typ_final | 110 s | 901 s (4.75 s a ns) | 3 s | 1014 s | |
| fast | fast_final | 142 s | 1139 s (5.99 s a ns) | 3 s | 1284 s | |

The model stages are those of runs fast_model and slow_model (`signoff sim signoff/gauro.toml model`), and the typical one was not printed because that bench failed its phase test. The fast stage of 1170 s fits 25 CPU minutes with a model stage of 300 s (1470 s in all), but not with the 520 s that the model stage took here. Slow takes 1251 s in all. At typ and slow the lane run costs 4.0 to 4.8 CPU s a simulated ns, within the limit of 5. The lane run at fast still costs more than 5 CPU s a simulated ns. The CPU figures of these runs scatter by up to 20%, because the machine ran other benches beside them. The same snapshot deck took 105, 124 and 142 s in runs fast_base, fast_new and fast_final, and the lane runs typ_new and typ_final took 776 and 901 s for 42399 and 42382 transient iterations. The iteration counts are the steadier measure: the 190 ns lane run at fast takes about 53600 iterations, 22% fewer than the estimated 68700 of the 240 ns run of fast_base (26376 in the first 90 ns, run fast_v0, and about 280 a ns after that, as in run fast_new). At the 17.9 ms an iteration of run fast_v0, run fast_new would have taken 956 s, 5.0 s a ns.

The remaining levers are the operating point, whose gmin stepping still takes about 500 iterations, and the truncation tolerance. In 12 ns lane runs at fast from the same deck (runs ten/A, ten/C and ten/D), `set xtrtol=10` and `set xtrtol=14` in place of 7 rejected 46 and 1 timepoints against 120 and took 14% and 20% fewer transient iterations, but only 1% and 4% less CPU time. They moved the lane's ring over 2 to 12 ns by +60 and −90 ppm, which is within the scatter of so short a window. A trtol that moves the ring's period must be used by the model's ring table too, so neither lever has been changed.

## Later attempt

A later attempt at fast (runs on commit cb99f36 outside CI, schematic, on a machine shared with CI, in a scratch folder outside the project that was not kept) measured 1824 CPU s for the bench: 313 s for the model stage (194 of them in the ring table, of which about 100 s in the loaded anchor run), 173 s for the snapshot and 1335 s for the lane run. About 80% of the lane run is in the PSP model and 89% of ngspice's time in device loads, at 4.8 Newton iterations a timepoint with 19% of the timepoints rejected. The lane holds 1724 transistors: slicers 488, demux 438, idac 398 (252 in its decoder), ring 209, the logic's interface 160, bias and CTLE 31.

In 40 ns lane runs at fast, trtol 10 cut the iterations from 11180 to 9259 but then stopped the loaded anchor run of the ring table ("time step too small" in a pad's ESD diode), trtol 10 with xmu 0.49 passed 40 ns but stopped the whole fast lane at 153 ns and failed the typical lane's operating point, trtol 14 stopped at 5 ns, and a 50 ps maximum step or gear integration took more iterations. A snapshot shorter than 24 ns leaves the sampling-instant sweep too few decisions. Replacing the idac's decoder or the slicers' static trim drivers by ideal sources (as a measurement only) cut 10 to 14% and about 9% of the time an iteration, about 150 to 180 s and 130 s at fast. Neither is an exact equivalent with fewer devices, because each decoder output is already the smallest kit cell for its function, so both stay proposals for a redesign. No change was made, and the lane at fast stays over its 25 CPU minutes. These trials edited the decks by hand, so no committed target makes them again.

The same attempt found that the typical lane's operating point could fail from a start state whose code differs from the model's usual one (code 497 in place of 499), with both gmin stepping methods failing, because the idac's own nets get no `.ic`.
