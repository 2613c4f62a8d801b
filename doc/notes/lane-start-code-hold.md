# Start code held before the loop closes

In the CI run of the lane at the fast corner (`signoff run signoff/gauro.toml`, schematic), the start file's code register was 461, which is the integral (458.5 codes) plus the proportional kick of two LSB that the model's last update applied. The preset path drives that code from reset on, and the loop takes its first update only about 28 ns later. During that time the ring runs at the kicked code, about 900 ppm fast, and the data samplers moved from 0.07 to 0.18 UI early before the first vote. The loop then pulled them back at about 0.004 UI an update, and the mean of the last eight updates (−0.05 UI) stayed within the limit of 0.109 UI, so the lane passed. The trace is in `doc/plots/training_trace.png`.

The start offset of 0.08 UI that the bench aims at is therefore not what the loop sees at its first update. Starting the code at the integral's own value (the code register without the kick) would remove most of this drift. It has not been changed or run yet.
