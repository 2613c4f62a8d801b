# Model: a rail read before the reset

The logic bench's drift_to_rail case read the rail flag from time 0. The Verilated logic starts with every flop at zero, so its loop integral reads as code 0 and raises the rail until the rx reset loads mid-scale about 100 ns later. The case therefore saw a rail in every run, and only its second check (the sequencer back in a search) could fail. The first drift cases, written the same way, failed for the same reason while the loop never came near a rail.

Every case now reads the rail, like the lock flag, from 1 µs on. drift_to_rail still passes, because its loop does reach the top code, and the drift cases pass with the rail never raised.
