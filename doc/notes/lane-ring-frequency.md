# Ring frequency measured outside the lane

The start code was first chosen from short sweeps of the ring with the loop opened (fixed codes through kit buffers, 1.5 ns of settling after each band or code step). Two sweeps gave 507.1 and 505.5 MHz for band 9 at code 512, and between 499 and 516 MHz over codes 416 to 608. The lane's own start-up then ran at very different frequencies at typical:

| Band | Code | Ring frequency in the lane's start-up |
|---|---|---|
| 9 | 413 | 464.3 MHz |
| 9 | 457 | 471.1 MHz |
| 9 | 493 | 477.0 MHz |
| 9 | 512 | 508.5 MHz |
| 10 | 457 | 486.2 MHz |

Below mid-scale the slope is about 0.16 MHz a code (330 ppm), close to the idac's design, but band 9 jumps by about 28 MHz (6%) between code 493 and code 512, where the idac's own DC output falls by 1.1% from code 511 (113.7 µA) to 512 (112.5 µA). No code of band 9 then comes near the far end's 500.15 MHz, and band 10 gains only 3.2% over band 9 at code 457. The sweeps outside the lane gave none of this, so they were dropped.

The bench now runs the lane's own start-up (the real logic with the start state, the transmitter sending) for 45 ns and reads the settled frequency and the sampling phase from it. The code is stepped between these pre-runs, and the start phase is taken from the last one.
