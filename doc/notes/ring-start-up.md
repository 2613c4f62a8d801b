# Ring start-up after the kick

The pseudo-differential ring has a stable state with both halves equal. In a hand run whose kick was released at 5 ns, before the idac current had settled, the starving currents were still near zero, so the ring was not yet oscillating and fell into that state for good once the kick was gone. The kick must be released only after the bias and the idac have settled and the ring runs. The ring bench holds the kick until 30 ns (the bias block needs about 25 ns from the supply ramp), and the sequencer kicks again when it counts no clk250 edges.
