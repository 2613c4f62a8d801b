# Ring frequency measured outside the lane

The start code was first chosen from short sweeps of the ring with the loop opened (fixed codes through kit buffers, 1.5 ns of settling after each band or code step). Two sweeps gave 507.1 and 505.5 MHz for band 9 at code 512, and the lane's own start-up then ran at 508.5 MHz, so a code picked from the sweeps was about 1.6% (some 60 codes) off. The ring frequency follows the idac's slow start-up and code settling and the loads of the real logic and slicers, so a sweep outside the lane is not accurate enough for a loop whose kick slews only about 600 ppm.

The bench now runs the lane's own start-up (the real logic with the start state, the transmitter sending) for 45 ns and reads the settled frequency and the sampling phase from it. The code is corrected by secant steps over these pre-runs, and the start phase is taken from the last one.
