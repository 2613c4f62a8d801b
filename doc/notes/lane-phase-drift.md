# Lane phase runs away at the typical corner

In the CI run of the lane bench at the typical corner (`signoff run signoff/gauro.toml`, schematic, 400 bits at 2 GBd +300 ppm), all 256 compared bits were correct and the logic's checker counted no error, but the data samplers drifted from 0.18 UI early at hand-off to 0.45 UI early at the end. The loop voted early on every word from 79 ns on, and its kick of two LSB lowered the code from 447 to 444 and 445, yet the drift went on at about 1200 ppm.

The start code is chosen from a pre-run of the lane's start-up that measures the ring over 8 ns ending 17 ns after the kick is released. The ring's bias and the idac are still settling then, so the ring settles about 1000 ppm faster than the pre-run shows. A kick of two LSB slews only about 600 ppm, and the integral path (2^-6 LSB a vote) moves less than a quarter of an LSB in the 15 updates of the run, so the loop cannot hold the phase against that error. The bits stay correct only because the eye at the CTLE output is 0.80 UI wide.

This is the failing case of the second review that a short lane cannot show a loop that does not hold its phase. It is not yet mended. The start frequency must be measured after the bias has settled (a longer pre-run, or the ring bench's settled frequency at the corner), and the bench must fail when the phase error at the end exceeds the loop's dither. Both stand on the pending list.
