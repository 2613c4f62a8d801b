# Ring bench operating point with the slicers loaded

With ss transistors at −40 °C the ring bench's loaded reference run found no operating point. Dynamic and true gmin stepping and source stepping failed, and the transient stopped with "timestep too small" at its first time point, naming a control net (b0 in one run, the enable buffer's inner node in another). Without the slicers the same deck converged, and without the demux it still failed.

The slicers' latch and output nodes cause it. With the phases static at the start of a run, a slicer whose clock is low holds rn, rp, xp and xn at vdd, but its output latch (q and qb, held only by the long keepers) has two stable states and no defined DC level between them. A slicer whose clock is high has a regenerating latch on top of that. At ss and −40 °C the leakage that would otherwise tie these nodes down is too small for the Newton iteration to settle on one state.

Every deck of the ring bench that carries the slicers now starts them by .ic from their reset state: rn, rp, xp and xn at vdd, and q already holding the decision that the slicer's inputs give (high when its positive input is the higher one). The operating point is then defined, and a slicer whose clock is high at the start evaluates once, within the first nanosecond, ahead of the 3.5 ns window that the reference run measures. The loads stay in the deck.

On a copy of the loaded reference deck with ss transistors, wcs passives, 1.14 V and −40 °C, the operating point failed after 76 CPU s without the start and converged with it (33 CPU s for the whole run). At typical the start left f_mid_mhz unchanged (514.688 MHz) and moved spacing_error_ps from 2.363 to 2.366 ps. With the start in every loaded deck, `signoff sim signoff/ring.toml ring --corner slow_cold` found the operating point and met ring_band_coverage on the files of this change.
