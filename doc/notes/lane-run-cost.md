# Lane run cost

The first lane cost about 13 CPU s a simulated ns at the typical corner (about 1650 devices, nine tenths of the time in the device models) and found its start state by pre-runs of the lane of 9 minutes each, so a corner took far more than the 25 CPU minutes that it may take. The d_cosim devices also made ngspice cut its truncation tolerance (trtol) to 1, which a deck's own option does not override.

The lane now runs no pre-run, and four settings cut the cost of the lane run: `set xtrtol=7` before `run`, the transmitter and aggressors as B sources `v = pwl(time, ...)` whose corners are no breakpoints, the static trim lines on one kit buffer per level, and `.option klu`. A 40 ns lane of the first design (started from a supply ramp, with the first-cut logic) took 175 CPU s with all of them but the shared trim buffers, 4.3 s a ns.

With all four, a 40 ns lane at the typical corner (schematic, band 11, code 445) took 210 CPU s, 5.3 s a ns, and the whole 240 ns lane 1050 s, 4.4 s a ns, so the start (model load, operating point and the first steps) costs about 40 s and each further ns about 4.2 s. With the 24 ns snapshot run of the free ring, the lane stage took 1164 CPU s at typ, 1072 at slow and 1345 at fast, where the lane ran at 5.0 s a ns and the snapshot took 138 s. The snapshot run costs almost as much a ns as the lane, because it holds the slicers and the demux as the ring's loads and the front end for the eye centre.

A B source's `pwl` does not hold its last value past its last point but runs on along the last segment, so a transmitter whose last edge came before the end of the run drove the line to −15 V in a check. Every behavioural transmitter line now ends in a point far past the run that holds its level.
