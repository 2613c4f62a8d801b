# Slicer zero estimate

In CI of commit 366014e, fast mismatch sample 4 of the slicer bench gave no figure. The last four steps of its threshold search put the CTLE output at zero input between 3.23 and 5.01 mV, and the bench accepts a spread of at most 1.5 mV. The bias block's new devices had moved the mismatch draws of the bench's deck, so this draw had not been run before.

## Cause

The bench read the CTLE output and input differentials of each level step at one instant, where ph0 crosses half the supply. The sample was run again alone with `python3 benches/slicer_bench.py --again` on its CI run folder, which repeated every logged value to the last digit, and then with the waveforms saved. The crossing lies on the slicer's own clock-edge kickback. As the tail turns on and xp and xn start to fall, the CTLE output less the gain times the input moves by 1 to 1.6 mV within 50 ps, and the shape of that movement depends on the decision that the slicer still holds from the step before and on those of the other slicers. At sample 4 the one late step taken after a 1 read 1.2 to 1.8 mV below the other three at the crossing, while its mean over 1 ns around the crossing agreed with theirs within 0.04 mV.

The same effect was present in every run before, at a smaller size. In the same CI run the last four steps spread by 0.5 to 1.1 mV at the crossing in 13 other samples of 48, and the gain fitted to the values at the crossing ranged from 0.91 to 1.24 over the corners.

## Fix

Each level step now also measures the means of the CTLE output and input differentials over 1 ns centred on the crossing (`MEAN_WINDOW` in the bench). The window starts 0.69 to 0.79 ns after the level changes and ends 0.16 to 0.27 ns before q is read, over the three corners. The kickback of every clock edge inside it averages out, and a settling tail that is close to straight over the window averages to its value at the crossing. The flip, the gain and the output at zero input all come from the means, and the values at the crossing stay in the log. The flip less the zero is then the gain times the CTLE input at the flip, which is where the decisions themselves put the threshold, kickback included.

The 1.5 mV spread check is unchanged. Over the runs below the last four means spread by at most 0.06 mV at fast, 0.10 mV at typical and 0.20 mV at slow, where the CTLE's settling after the large early steps is visible, so the check now sees a CTLE that has not settled or a run that read a finished transient, and not the kickback at one instant. The new measures add no time point, and the logged values at the crossing matched CI of commit 366014e to the last digit. Alternated runs of typical sample 1 took 41.0, 41.3 and 44.1 CPU s with the means and 42.2, 42.7 and 46.1 CPU s without.

Runs of `signoff sim signoff/gauro.toml slicer --corner C -j 1` on the schematic, with the files of this change (run folders not kept, load average 4 to 5 on eight cores):

| Corner | Worst residual | Fast sample 4 | Gain | Change against the values at the crossing | CPU, 16 samples |
|---|---|---|---|---|---|
| fast | 2.93 mV (sample 7) | 1.51 mV | 1.037 to 1.080 | −0.67 to +0.39 mV | 655 s |
| typ | 5.28 mV (sample 6) | | 1.000 to 1.044 | −0.62 to +0.14 mV | 686 s |
| slow | 2.98 mV (sample 6) | | 0.949 to 0.995 | −0.19 to +0.32 mV | 479 s |

Every sample gave a figure and met the row's 12 mV, and no trim search ended at a rail. The change column is the residual's magnitude less that of the former estimate from the values at the crossing of the same run, which fails at fast sample 4. Both signs occur, as expected of a reading error, and every change lies within the 1 mV that the bench carries from the time step (note Slicer offset and the transient tolerance).
