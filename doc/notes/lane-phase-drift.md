# Lane phase drift

In the CI run of the first lane bench at the typical corner, all 256 compared bits were correct and the logic's checker counted no error, but the data samplers drifted from 0.18 UI early at hand-off to 0.45 UI early at the end. The start code came from a pre-run of the lane that measured the ring while its bias and idac were still settling, so the ring ran about 1000 ppm faster than the pre-run showed, and the kick of two LSB (about 600 ppm) could not hold it. The bits stayed correct only because the eye at the CTLE output is 0.80 UI wide, so the bench now fails when the mean phase error over the last eight loop updates is larger than half the loop's dither plus 0.02 UI (0.053 UI with the design dither of 0.066 UIpp).

The lane stage was run three times at the typical corner on the schematics, with hand-written start files (band 11, locked, phase_ui 0, ring_f_hz 500.15 MHz) and the committed idac, whose binary part falls at every carry of 16 codes. The table gives the mean phase error of the first update and of the last eight, measured with the lane's own aperture:

| Start code | Free ring | Start, end of phase error | Bits | Verdict |
|---|---|---|---|---|
| 445 | 500.139 MHz | −0.103, +0.006 UI | 0 errors in 387 | holds |
| 442 | 499.462 MHz (−1376 ppm) | −0.146, +0.247 UI | 0 errors in 387 | fails |
| 449 | 500.056 MHz | −0.092, −0.376 UI | 0 errors in 386 | fails |

At code 445 the loop pulled the phase in from 0.10 UI early within eight updates and then cycled between −0.02 and +0.05 UI, with a peak-to-peak of 0.073 UI over the second half of the run.

At code 442, about 1400 ppm below the frequency that the start file claims, the loop voted late from the eighth update on and held the code at 444, two LSB up. The ring still ran about 400 ppm slow, the integral gained less than half an LSB in 20 updates, and the samplers drifted late at about 0.0065 UI an update to +0.25 UI. This is the loop that cannot hold, and the stage fails on it as it must.

At code 449 the loop voted early on every update and lowered the code to 447 and 446. Code 448 is the first code after a carry, and 447 runs about 1500 ppm faster than 448, so the lower code made the ring faster and the samplers ran away early at about 870 ppm to −0.38 UI. This is the idac fault of the design review's case L1 in the lane, and it stays until the monotonic idac is in the lane. Until then a start code must sit well inside a run of 16 codes.
