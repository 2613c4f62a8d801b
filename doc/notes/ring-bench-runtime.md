# Ring bench runtime

The first ring bench stepped every band through five codes in one transient of 610 ns with the slicers and the demux as loads, and cost about 30 CPU minutes a corner. Two facts set the new bench.

The loads cost three quarters of the time. Ring, idac and bias alone ran at 0.8 CPU s a simulated nanosecond at the slow corner, and 3.7 with the eight slicers and the demux. Their effect on the ring frequency was below the resolution of the runs (20 to 50 ppm over 20 ns at the slow corner), because the first buffer inverter is the only load on a ring node. The bands are therefore swept without the loads, and one short run with the loads gives the phase spacing and the load pull.

A band switch disturbs the ring for one to three nanoseconds, worst when several band bits switch together (0.5% at the switch from band 7 to band 8). The mid-scale sweep therefore steps the bands in Gray order, so that one bit switches at a time, and waits 2 ns before it measures one period of every phase.

Every run starts from a running state by .ic with the bias at its operating point, so no run waits for the bias block to start up from a supply ramp.

The bench now costs 196 CPU s at the slow corner, 221 at typical and 256 at fast, of which the idac's DC sweep takes 32 to 35 and the mid-scale sweep 74 to 109. The spacing bench costs 36 to 59 CPU s a mismatch sample, so it runs five samples a corner.
