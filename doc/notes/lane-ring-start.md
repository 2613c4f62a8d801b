# Lane ring start from a snapshot

The first lane runs started from a DC operating point with the supply already up, and the ring sat in its latched state with both halves equal, which the kick could not break once the bias had settled. They then ramped the supply with the logic in reset, so the ring powered up kicked, but its bias was still settling when the loop took over, and the phase drifted (see the note on the lane's phase drift).

The lane now starts the ring from a snapshot of a 24 ns run of the free ring at the start band and code. Two faults were found on the way, in runs at the typical corner on the schematics (band 11, code 449).

The snapshot first set only the ring's own nets. The logic's bridges read zero at the operating point, so the idac started at code 0, with iout at 0.480 V against 0.496 V when settled. The ring ran at 490.2 MHz over the first 6 ns and 498.6 MHz over the next 6 ns, and the samplers slipped 0.15 UI late before the loop closed. The snapshot now also sets the nets of the idac, the bias and the control lines (band, code, kick, enable), and the same lane ran at 500.04, 499.99 and 500.02 MHz over the windows to 6, 12 and 21 ns, against 500.05 MHz in the snapshot.

The snapshot run itself starts from a running pattern on the ring's core nets with the bias at the operating point of a ring that does not run. Its frequency fell from 504.1 MHz (2 to 8 ns) to 500.65 (8 to 12 ns) and 500.07 MHz (20 to 24 ns), so the bias takes about 15 ns to reach the running ring's level. The snapshot is therefore taken 23.5 ns into the run, and the frequency is read over its last 8 ns.
