# Ring phase buffer edges

With a two-inverter phase buffer (0.8/1.6 um then 3/6 um) the phases rose in 100 to 134 ps (10 to 90%) at the typical corner once a real slicer clock input and 20 fF of wire hung on each phase. The ring nodes are current-starved and slew in about 300 ps, so a second inverter cannot restore the edge. The buffer now has three inverters tapered by three (0.5/1, 1.5/3, 4/8 um) and takes its input from the complementary ring node, so every phase keeps its order.

The first ring bench sampled at 25 ps, which cannot resolve a 50 ps edge, so its edge figure (74 ps at the typical corner) was only an upper bound. The ring bench no longer prints an edge time, and the 50 ps budget has not been verified.
