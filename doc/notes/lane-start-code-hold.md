# Start code held before the loop closes

In a CI run of the lane at the fast corner whose commit is not recorded (`signoff run signoff/gauro.toml`, schematic), the start file's code register was 461, which is the integral (458.5 codes) plus the proportional kick of two LSB that the model's last update applied. The preset path drives that code from reset on, and the loop takes its first update only about 28 ns later. During that time the ring runs at the kicked code, about 900 ppm fast, and the data samplers moved from 0.07 to 0.18 UI early before the first vote. The loop then pulled them back at about 0.004 UI an update, and the mean of the last eight updates (−0.05 UI) stayed within the limit of 0.109 UI, so the lane passed. The trace is in `doc/plots/training_trace.png`.

The start offset of 0.08 UI that the bench aims at was therefore not what the loop saw at its first update. The start file's ring_f_hz was the model's own ring at the hand-over, which was still settling towards the kicked code, so it matched neither the code in the file nor the lane's ring.

## Fix

The model now hands over the integral's own code: the integer part of the integral plus the carry of its delta-sigma (fraction plus sigma reaching 256), which is the code that the loop filter's next update writes when it has no vote. Integral, sigma, band, trims and lock state are handed over unchanged, so the lane's first update adds its own kick to the same integral. The logic loads the code through its preset path as before, so its first trace row still equals the start file. ring_f_hz is now the model's table at the handed-over band and code. The model's rate runs start from the same state.

In the model runs after the fix (runs v9_typ and v9_slow of `signoff sim signoff/gauro.toml model`, schematic, on a working tree with the third divided idac, which no commit holds, runs not kept), the start files held band 14 at code 502 (integral 128448, that is 501.75 codes, and sigma 160, which carries) at typ and band 14 at code 496 (integral 127020 and sigma 72, no carry) at slow. The logic bench (`make -C model bench`) passed all 20 cases with the change. The lane has not been run from these start files, and no committed target makes these model runs again.
