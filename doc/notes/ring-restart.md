# Ring restart from the latched state

The pseudo-differential ring has a stable state with both halves of every stage equal. A run started in that state (p0 = n0 = p2 = n2 high, the others low, by .ic) with the bias settled stayed latched through a kick of 2 ns and for the 6 ns after it, because the idac's offset current keeps every starving device conducting, so the kick only tilts a stage that the main inverters hold. A second kick from the sequencer therefore could not restart the ring.

The ring now has an enable. With en low an NMOS of 4 µm shorts iin to vss and a PMOS of 2 µm pulls vbp to vdd, so every starving device is off and the nodes are free. A restart drops en, holds the kick, raises en and releases the kick once the rails have settled. With en low for 6 ns and the kick released 2 ns after en rises, the ring runs at its steady period 5.7 to 7.6 ns after en rises at the three corners. With en low for only 2.5 ns and the kick released 2.5 ns after en rose, the ring stayed latched at the slow corner. A kick device of 1 µm by 0.5 µm restarted it with that short sequence, but it was not taken, because the kick must stay weak enough only to tilt a running ring. The sequencer must therefore hold en low for at least one reference cycle.

## Restart with the divided idac

With the divided idac the ring bench stopped at the slow corner, because ph0 rose only three times between en rising and the end of the run. A hand run of 60 ns at the slow corner with the bench's restart sequence (band 8, code 512, no loads) showed that the ring restarts about as before and that the idac's output recovers more slowly from the enable. While en is low, iout sits at 25 mV. After en rises the idac delivered 71% of its settled current after 1 ns, 85% after 4 ns, 96% after 8 ns and 99% after 12 ns, against 89%, 97%, 99.7% and 100% for the idac of the last commit. Its bias nodes fgate, lgate and segbus moved by less than 10 mV through the whole sequence, so the shortfall lies in the output path that iout pulled down. The ring completed its first full period 6.7 ns after en rose (6.1 ns with the previous idac), and its periods were 2.67, 2.53, 2.47 and 2.44 ns against a steady 2.43 ns. The bench's run ended 14 ns after en rose and needed four rising edges of ph0, so the window was too short, not the ring. The runs are the hand runs `new_slow` and `old_slow`, the first with the divided idac before its code-step glitch fix, a cell that no commit holds. They were made in a scratch folder outside the project that was not kept, so no committed target makes them again.

The bench now judges the restart from full periods of ph0, in each of which every other phase rises exactly once and in ring order. The kick check lasts at least 2.2 periods and the run goes on for four steady periods after the restart, so no check counts edges in a fixed window and a ring with a period above 3 ns is judged as well.

Judged that way, a hand run with ff transistors, wcs passives, 1.26 V and −40 °C (period 3.26 ns at band 8 and code 512) showed that the ring did not restart. Its phases toggled once around the release of the kick, 2 ns after en rose, when the idac gave 46 to 63 µA of its 86 µA, and it then fell back into the latched state for good, as in the note on the ring start-up. With the kick held for 10 ns after en rose, the ring ran while still kicked, completed its first full period 8.0 ns after en rose and kept every period within 5% from 11.5 ns (hand runs c2 and c2_hold10, idac with its code-step glitch fix, not kept, so no committed target makes them again). The bench therefore holds the kick for 10 ns after en rises and runs 12 ns and four periods after it. At the slow and fast corners the longer hold gave first full periods 7.3 and 6.6 ns after en rose, against 7.2 and 8.9 ns with the short hold. The sequencer holds the kick for 16 reference cycles (128 ns) after en rises.
