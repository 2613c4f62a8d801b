# Lane ring start-up from a DC operating point

The first lane runs started from a DC operating point with the supply already up. The logic's bridge drives kick low at that point, so the ring's operating point was the latched state with both halves equal (even phases low, odd phases high). The logic then held the kick for 26 ns and released it, and the ring never left that state. The kick is too weak to pull a ring out of the equal state once its bias has settled, which is the case that the sequencer's ring-alive step with its second kick exists for, and the lane's start state skips that step.

Every lane run now ramps the supply from 0 to vdd in 1 ns with the logic in reset, so the ring powers up with the kick asserted, as it does in silicon. The ring then runs about 18 ns after the ramp, before the logic releases the kick at 26 ns.
