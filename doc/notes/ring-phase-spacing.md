# Ring phase spacing under mismatch

Without mismatch the eight phases of the ring bench lie within 0.3 to 0.6 ps of an eighth of the period at every corner. The first phase-buffer inverter was enlarged from 0.5/1 µm at 0.13 µm to 1/2 µm at 0.3 µm against its threshold mismatch, which lowered the frequency by about 7%.

The bench ring_spacing repeats the loaded run at band 8 and code 512 for each mismatch sample. Over the first five samples the largest spacing error of a sample ranged from 7.6 to 19.1 ps at typical, 8.4 to 20.9 ps at slow and 6.1 to 17.8 ps at fast, and four of the five exceeded the 10 ps budget at every corner. The ring's own nodes account for about half of it. In sample 2 the nodes, taken at vdd/2, were up to 10.4 ps off and the phases 18.4 ps off, and the buffers of ph4 and ph5 alone differed by 8.5 ps. Runs without loads of that sample (seed 2, typical corner, band 8, code 512) with one part enlarged at a time gave the following.

| Change | Frequency | Node error | Phase error |
|---|---|---|---|
| none | 430 MHz | 10.4 ps | 18.4 ps |
| latch switches 2/1 µm at 0.26 µm | 376 MHz | 10.1 ps | 16.3 ps |
| latch starving units of four times the area | 422 MHz | 8.8 ps | 17.8 ps |
| first buffer inverter 2/4 µm at 0.3 µm | 386 MHz | 11.6 ps | 17.4 ps |
| every starving unit of four times the area | 701 MHz | 7.6 ps | 15.0 ps |
| stage switches 32/16 µm | 242 MHz | 20.3 ps | 26.6 ps |
| stage switches 0.2 µm long | 346 MHz | 12.1 ps | 19.7 ps |

Taken as a share of an eighth of the period, the node error stays between 3.0% and 4.3% in every row, and it is 3.8% at band 0 and 3.5% at band 15, so no single part dominates and none of the changes was taken. With the transistor mismatch left out and that of the capacitors and resistors kept, the node error was 0.7 ps, so the transistors cause it. The error shows up as a delay error of each stage, equal in both halves of it, because the latch holds the halves together.

The mismatch run also spreads the ring frequency at band 8 and code 512 by up to 9% (389 to 426 MHz at fast), which the band and code searches must absorb.

The spacing row stays open. A buffer whose first stage compares the two complementary ring nodes, so that both slopes add and the common mode cancels, and starving devices sized for mismatch together with the bias settling are the next steps.
