# Slicer bench run time

The first bench ran each step of the trim and threshold searches as its own transient after `alterparam` and `reset`. Every reset solved the operating point again with gmin stepping (about 1.3 s), and each 18 ns window with the package trace took about 14 s of CPU, so one mismatch sample took several minutes against a budget of well under one.

The bench now runs one transient. The control loop stops it at the end of each step with `stop when time`, changes the trim, cal and level sources with `alter`, and continues with `resume`. The circuit state carries over, so no step waits for a new operating point. One sample takes about 35 s of CPU at the typical corner.

With the other seven slicers on their phases and each phase through a copy of the ring's buffer, that schedule cost 113 CPU s for 37 ns at typical (about 3 s a simulated nanosecond), nine tenths of it in the device evaluation of about 640 transistors at four Newton iterations a time point. The bench now takes one decision for each trim step, starts the trim search at the first clock edge, waits one clock period after calibration and takes seven level steps (28.5 ns in all). The ring nodes are smooth functions of time instead of pulse sources, whose corners set eight breakpoints a nanosecond (15% fewer iterations), and the package trace is left out (about 20% less, and its slow tail no longer delays the level search). A sample takes 55 to 68 CPU s at typical (16.2 CPU minutes for the 16 samples), 41 to 43 s at slow and 71 to 73 s at fast, against a budget of 10 CPU minutes a corner. A reltol of 2e-3 saved 40% but moved the residual by 0.9 mV, so it was not taken.

In a CI run whose commit is not recorded that bench took 953 CPU s at typical, 687 at slow and 1028 at fast for the 16 samples, against 600. In hand runs a sample spent about 5 s reading the deck and finding the operating point, and about 7.5 ms for each transient iteration, so the budget of 37.5 CPU s a sample allows about 4300 iterations. Typical sample 1 took 6946 and fast sample 1 about 8050, at 20 to 30 ps a time point throughout the period and 29% of the time points rejected.

The levers below were run by hand on the bench's own deck (schematic) for typical samples 1 to 3 and fast samples 1 and 2, and compared with the bench of commit d405b63, before the change (runs base_typ and base_fast, residuals 2.10, 2.03 and 1.35 mV at typical and 1.51 and 2.85 mV at fast). A lever was to be taken only if every residual stayed within 0.3 mV. Every run named in this note was made in a scratch folder outside the project that was not kept. The hand runs edited the bench's deck, so no committed target makes them again, and the runs of the bench itself were `signoff sim signoff/gauro.toml slicer` on the files of commit d405b63 (old_typ and old_fast) or fb121db (typ and fast).

| Lever | Iterations, typ 1 | Iterations, fast 1 | Residual change at typ 1, 2, 3 and fast 1, 2 | Taken |
|---|---|---|---|---|
| reltol 2e-3 | 4093 | 5557 | 0.00, −0.14, +0.23, −1.09, −0.02 mV | no |
| reltol 1.5e-3 | 5173 | 6536 | +0.33, −0.18, −1.20, −0.05, +0.17 mV | no |
| trtol 10 | 5691 | 7077 | +0.32, −0.13, +0.16, −0.06, −0.04 mV | no |
| reltol 1.5e-3 and trtol 10 | 4101 | 5425 | +0.43 mV at typ 1, −0.10 and +0.11 mV at fast | no |
| trtol 14 | | 5681 | −1.08 mV at fast 1 | no |
| gear | 9961 | | −0.05 mV at typ 1 | no |
| maximum step 100 ps instead of 40 ps | 7164 | | +0.03 mV at typ 1 | no |
| bypass | 6971 | 8038 | +0.03 mV at typ 1, +0.02 mV at fast 1 | no |
| other seven slicers clocked every other period | 5548 | 6047 | −0.56 mV at typ 1, −0.46 mV at fast 1 | no |
| six level steps instead of seven | | | +0.09, −0.09, +0.25, +0.10, +0.16 mV | no |
| first clock edge at 0.5 ns instead of 1.5 ns | 6723 | 7757 | +0.01, +0.03, +0.26, 0.00, +0.02 mV | no |
| noopiter | 6946 | | none | yes |

Bypass left the iterations as they were and saved no CPU time that could be measured: alternated runs of the first 8.6 ns took 18.4 to 21.0 CPU s with it and 17.7 to 19.4 s without. A longer maximum step did not lengthen the steps, which the truncation error holds at 20 to 30 ps. The ring nodes and the transmitter set no breakpoints, so the only ones are the 13 stops of the control loop. The `option` command in the control loop does not change the tolerances of a transient that is resumed (a run that set reltol back to 1e-3 after two trim steps took exactly the iterations of one that kept 2e-3), so a tight tolerance only around the decisions cannot be had in one transient. The direct operating point failed in every sample tried and gmin stepping found it, so `noopiter` skips the failed attempt (86 instead of 187 iterations, 1.4% of a sample) and gives the same run to the last digit.

The six-step search was read from the logs of the seven-step bench, which it matches up to its sixth step. Over the 16 samples of runs old_typ and old_fast it moved the residual by up to 0.29 mV at typical and 0.46 mV at fast (fast sample 13), and it doubles the last bracket to about 0.55 mV at the CTLE output. The earlier first edge passed at the five samples but not over 16 (run fast_firstedge): at fast sample 10 the first level step read 0 at 1.4 mV above the flip that the later steps found, the search went the wrong way and the residual fell from 1.75 to 0.14 mV, and at fast sample 16 the first trim step read the other way, the trim ended at code 32 instead of 31 and the bench failed its zero check. The same reversal of the first level step moved fast sample 1 by 1.09 mV at reltol 2e-3. A sample whose first level step lies within about 1.5 mV of its flip, or whose trim sits at the boundary of the first trim step, can therefore move by more than 1 mV under any change to the time steps.

Holding the other seven slicers still halved the iterations at typical sample 1 (3387) and moved its residual by 0.18 mV, but the slicers are then not clocked as the plan asks. Every one of them has an edge within 0.5 ns of the decision of the slicer under test in every period, so none can be clocked less often without changing what that slicer sees, and at half rate the residuals moved by about 0.5 mV.

Runs at reltol 5e-4 read 1.43, 1.39 and 1.40 mV at typical samples 1 and 3 and fast sample 1, against 2.10, 1.35 and 1.51 mV for the bench and 2.43, 0.14 and 1.46 mV at reltol 1.5e-3. The bench at the default tolerance is thus itself up to 0.7 mV from a tighter run, and the looser tolerance moved one of the three samples 1.25 mV further away.

The settle period and the seven level steps (16 ns) alone take about 4500 iterations at fast at the default tolerance, more than the whole budget, and the 14 decisions cannot be fewer without a coarser trim or level search. The budget therefore cannot be met with the load that the plan asks for and residuals within 0.3 mV of the present bench. The bench now differs from the one before only by `noopiter`. In runs typ and fast (schematic, the files of commit fb121db) it took 829 CPU s at typical and 990 at fast for the 16 samples, and it gave the same trim code and residual as the bench before in every sample at both corners (runs old_typ and old_fast on the files of commit d405b63, 999 and 1085 CPU s). One sample took 51 to 76 CPU s at fast in the same run, so the load on the machine moves a corner's CPU time by more than the 1.4% that `noopiter` saves.
