# Ring start-up after the kick

The pseudo-differential ring has a stable state with both halves equal. In a hand run (not kept) whose kick was released at 5 ns, before the idac current had settled, the starving currents were still near zero, so the ring was not yet oscillating and fell into that state for good once the kick was gone. The kick must be released only after the bias and the idac have settled. A ring that latches anyway cannot be restarted by a second kick alone (see the note on the ring restart), so the sequencer drops the ring's enable, kicks and enables again when it counts no clk250 edges.
