# Band sweep windows too short on the drawn ring

The lane bench at the fast corner on the extracted 20-unit ring (`signoff sim signoff/gauro.toml lane --corner fast` on a working tree before this fix that no commit holds, run folder not kept) stopped in its ring table with "no phase has two rising edges between 22.98 and 25.20 ns". The sweep gives every band a window of a settling time and 1.15 of a guessed period, where the guess scales the measured period at band 8 by 1.027 a band. At band 2 of that sweep the ring ran a period of 1.99 ns against a guess of 1.89 ns, so the 2.22 ns window held one rising edge of most phases and the second edge of the last phase fell 14 ps short of its end. The drawn ring's bands are wider apart at the low end than the schematic ring's were.

## Fix

The guess now takes 1.035 a band and each window 1.25 guessed periods, which gives band 2 a window 14% longer and band 0 one 16% longer. The sweeps take about 10% more CPU time. After the change the ring bench's bands on the extracted ring covered 450 to 550 MHz at typ (369.7 to 694.3 MHz) and at fast (381.6 to 705.5 MHz), from `signoff sim signoff/ring.toml ring` on the files of commit 34b632e (run folders not kept). The CI run of commit 15ba1dc gave the same band edges.

## Settling after a band switch

The CI run of commit 34b632e then stopped the model and lane benches at slow with "anchor ratios [1.005, 0.983] lie further than 1% from the sweeps". A band switch dips the frequency and lets it recover over several nanoseconds, in the schematic ring too (at slow 415 MHz one period after a switch, 403.8 MHz two periods later, 409.3 MHz after 10 ns, run of commit 7ea740e). The model bench's lean sweep measured each band 1.2 ns after its switch, so at slow on the extracted ring band 9 read 1.7% above its own anchor run. The lean sweep now lets each band settle 4.5 ns, which costs about 45 ns more of simulation a sweep, and the anchors at slow then agreed with the sweep within 180 ppm (bands 9 and 10, `signoff sim signoff/gauro.toml model --corner slow` on the files of commit 15ba1dc, run folder not kept). The dip itself, most likely the ring's bias recovering from the change of load, is not traced; it is the same slow recovery as the code step's (pending ring_step_settling).
