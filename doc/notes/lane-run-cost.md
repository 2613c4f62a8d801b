# Lane run cost

The plan counted about one CPU second a bit for the transistor lane. With every block on transistors (about 1650 devices, of which the demux holds 450 and the logic's kit cells about 340) a 45 ns pre-run of the lane took 540 to 600 s of CPU at the typical corner, about 13 s a nanosecond or 6.5 s a bit. The load of the device models takes nine tenths of it, and the d_cosim devices make ngspice cut its truncation tolerance (trtol) to 1, which a deck's own option does not override.

The print step of the first decks (2 ps) also capped ngspice's time step, and was raised to 25 ps. The measurement runs outside the lane (ring sweeps with the loop opened) were dropped, because they did not give the lane's own frequency (see the note on the ring frequency measured outside the lane), so every run the bench makes is a run of the lane. A whole lane of 400 bits costs about 45 minutes and each pre-run about 9 minutes, which does not fit the bench's 40 minutes.

The first whole lane at typical was stopped by the bench's own 40-minute limit on ngspice after about 180 of its 200 ns, so it printed nothing. The bench's limit on the whole lane's ngspice run is now 180 minutes, and the lane entry of the sign-off configuration (40 minutes for the whole bench) stops the bench long before that.
