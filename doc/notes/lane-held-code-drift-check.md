# Drift check of the lane's hold test

The lane stage must fail a lane whose loop cannot hold the phase that the model handed over. To show that it does at the shorter run of 40 ns plus 300 UI, the lane stage was run once outside CI at the typical corner from a start file whose code register and integral were both moved up by 3 LSB from the model's.

## Run

The start file was the model's from the whole lane bench at typ (`signoff sim signoff/gauro.toml lane --corner typ -j 1` on commit 8df9052, run typ), with band 14, code 440 and integral_q8 112012 (437.55 codes). The moved file held code 443 and integral_q8 112780 (440.55 codes) and was otherwise unchanged. The lane's snapshots of the free ring at band 14 read 501.2654 MHz at code 440 (run typ) and 501.9900 MHz at code 443, so the 3 LSB moved the ring by 1446 ppm (about 480 ppm an LSB there, not the 300 ppm of the mid-scale estimate). Because the lane's ring already ran 1382 ppm above the start file's ring_f_hz at code 440, the moved start left the lane's ring 2830 ppm above it.

The stage ran alone on the schematics of every block, in a copy of the tree at 8df9052 with an early version of this change's `benches/lane_run.py` (the 190 ns run and the reference clock as a B source, still with `.ic` on the idac's nets and without unwrapping). In the command below, LANE stands for the `--out` folder of run typ and RUN for the run's own scratch folder. Neither folder was kept and no commit holds that version of `lane_run.py`, so no committed target makes this run again.

```
SIGNOFF_CORNER=typ SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_DIR=RUN \
SIGNOFF_HEADER=LANE/spec/lane/typ/header.spice \
SIGNOFF_NETLIST=LANE/spec/lane/typ/cells.spice \
python3 benches/lane_run.py RUN/typ_start_plus3.txt --model-figures RUN/typ_model_figures.txt \
    --cosim RUN/rx_logic_cosim.vvp
```

The model figures file held the model's dither_ui_pp (0.1428) and eye_width_ui (0.8125) at typ, the cosim image was the logic's build at the same commit, and ngspice read the kit's start-up file through SPICE_USERINIT_DIR.

## Result

The stage failed with exit status 1 on its hold test and printed its figures. The run was made before the update errors were unwrapped, so the phase figures below were computed again from the same rawfile with the final `lane_run.py`. The mean error of the last eight updates read +0.290 UI before and −0.648 UI after that change, and both fail the limit.

| Figure | Value |
|---|---|
| ring_f_snapshot_error_ppm | +2830 |
| phase_error_start_ui (aim) | −0.038 (−0.054) |
| phase_error_end_ui (limit) | −0.648 (0.091) |
| loop_updates | 22 |
| bit_errors, bits_checked | 47, 287 |
| checker_errors, checker_words | 11, 14 |
| eye_width_ui, eye_height_mv | 0.797, 586 |
| cpu_s (snapshot, lane run, Python) | 993 (90, 901, 2.6) |
| cpu_s_per_ns | 4.74 |

The loop voted early from its third update on and held the code at 438 and 439, the integral less the kick of two LSB, while the integral fell by 1/64 LSB an update. That still left the ring about 1700 ppm fast, so the data samplers drifted early at about 0.027 UI an update. They reached half a UI at about 133 ns, where the bit errors began and the checker lost its lock. Past half a UI the bang-bang detector saw the next eye as late, so the loop kicked the code up again (442 and 443) and the drift became faster.

| Update (ns) | Error (UI) | Vote | Code |
|---|---|---|---|
| 21.0 | −0.038 | +1 | 443 |
| 28.9 | −0.097 | 0 | 443 |
| 36.9 | −0.157 | −1 | 440 |
| 44.9 | −0.202 | −1 | 439 |
| 52.9 | −0.230 | −1 | 438 |
| 60.9 | −0.258 | −1 | 439 |
| 68.8 | −0.285 | −1 | 438 |
| 76.8 | −0.312 | −1 | 439 |
| 84.8 | −0.339 | −1 | 438 |
| 92.8 | −0.366 | −1 | 439 |
| 100.8 | −0.393 | −1 | 438 |
| 108.8 | −0.421 | −1 | 439 |
| 116.8 | −0.448 | −1 | 438 |
| 124.7 | −0.476 | −1 | 438 |
| 132.7 | −0.500 | −1 | 439 |
| 140.7 | −0.528 | +1 | 438 |
| 148.7 | −0.557 | +1 | 443 |
| 156.7 | −0.605 | +1 | 442 |
| 164.6 | −0.664 | +1 | 442 |
| 172.6 | −0.718 | +1 | 443 |
| 180.6 | −0.776 | +1 | 442 |
| 188.5 | −0.834 | +1 | 443 |

## Fault found and fix

The phase errors were wrapped into half a UI either side of the eye centre. After the slip the last eight updates read +0.47 down to +0.17 UI, and their mean (+0.290 UI) failed only because the slip came early enough. Had the last eight straddled the slip, half of them near −0.5 UI and half near +0.5 UI, their mean would have been near zero and the hold test would have passed a lane that had lost a whole UI. The word across the slip read 0.000 UI for the same reason. The stage now unwraps every data sample's error in time order before it averages the words, so a slip reads as the drift that it is, and a test in tests/ holds such a case.
