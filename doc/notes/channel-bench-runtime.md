# Channel bench took ten minutes

The first bench held three copies of the trace, one for each driven pair, and ran its transient at 0.5 ps steps for 16 ns. All three copies were solved at every step, and the run took 9.5 minutes.

The bench now holds one copy. Between the three AC sweeps the AC sources are moved with `alter`, and the transient runs 10 ns at 1 ps. The bench takes about 90 s. Note that after the third sweep wrdata no longer found the vectors defined in the earlier sweeps' plots, so each sweep writes its own file.
