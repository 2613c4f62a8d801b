# Ring bench runtime

The first ring bench stepped every band through five codes in one transient of 610 ns with the slicers and the demux as loads, and cost about 30 CPU minutes a corner. Two facts set the new bench.

The loads cost three quarters of the time. Ring, idac and bias alone ran at 0.8 CPU s a simulated nanosecond at the slow corner, and 3.7 with the eight slicers and the demux. Their effect on the ring frequency was below the resolution of the runs (20 to 50 ppm over 20 ns at the slow corner), because the first buffer inverter is the only load on a ring node. The bands are therefore swept without the loads, and one short run with the loads gives the phase spacing and the load pull.

A band switch disturbs the ring for one to three nanoseconds, worst when several band bits switch together (0.5% at the switch from band 7 to band 8). The mid-scale sweep therefore steps the bands in Gray order, so that one bit switches at a time, and waits 2 ns before it measures one period of every phase.

Every run starts from a running state by .ic with the bias at its operating point, so no run waits for the bias block to start up from a supply ramp.

With the previous idac the bench cost 196 CPU s at the slow corner, 221 at typical and 256 at fast, of which the idac's DC sweep takes 32 to 35 and the mid-scale sweep 74 to 109. The spacing bench costs 36 to 59 CPU s a mismatch sample, so it runs five samples a corner.

## Divided idac

The divided idac has 398 MOSFETs, 146 in its steering core and 252 in the kit cells of its decoder, against 114 in the idac it replaced. Without the loads a run of the bench holds about 670 devices instead of about 390, and the bench took 365 CPU s at typical and 396 at fast on the shared machine, against 205 and 232 in a CI run with the previous idac whose commit is not recorded. At the slow corner it stopped at its restart check (see the note on the ring restart).

Nearly all of the difference is the decoder. The sweep at code 0 (23.9 ns at typical) took 36.0 CPU s with the whole idac, 21.7 s with its core alone and its gates tied to the rails of the code, and 20.6 s with the previous idac, with the same rising edges to 0.1 ps and the same current to 2 ppm for the whole idac and its core (hand runs with the idac before its code-step glitch fix, a cell that no commit holds).

Every run of the bench but the code step holds one code, so the decoder's gates never switch in it. These runs now use a copy of the netlist whose idac is its core alone, with the gates tied to the rails of the run's code. The code step, whose response includes the decoder's glitches, runs on the whole idac on its own from the reference's state at band 8 and code 512 instead of at the end of the mid-scale sweep. The restart gave the same rising edges to 1 ps on the core alone as on the whole idac at the slow and fast corners (hand runs held_slow and held_fast), and the reference gave the same f_mid_mhz and power_mw to five digits and spacing_error_ps within 0.002 ps at typical and slow (runs t1 and t3).

The CPU time of the bench went as follows, before the change on the idac before its code-step glitch fix (runs present_ring_typ and present_ring_fast) and after it on the idac with the fix (runs final_typ and final_fast, `signoff sim signoff/gauro.toml ring` on the files of commit fb121db), on the same shared machine at different loads. Every run named in this note was made in a scratch folder outside the project that was not kept, and the hand runs and the runs on the idac before its fix used decks or cells that no commit holds, so no committed target makes their figures again.

| Run | typ before | typ now | fast before | fast now |
|---|---|---|---|---|
| idac sweep | 16 | 12 | 15 | 15 |
| reference | 56 | 36 | 61 | 47 |
| sweep at code 512 | 167 (with the code step) | 73 | 186 (with the code step) | 93 |
| sweeps at codes 0 and 1023 | 86 | 49 | 94 | 60 |
| code step | | 41 | | 42 |
| restart | 39 | 33 | 40 | 31 |
| bench | 365 | 244 | 396 | 288 |

The fast corner stays within 300 CPU s with little margin. The same bench took 248 s at fast in an earlier run (t4_fast) at a lighter load. The restart run is longer than before (about 38 ns against 30 ns), because the kick is now held for 10 ns after en rises (see the note on the ring restart).

The previous bench, run by hand at typical on the idac with the fix (run head/typ), gave the same table to within 370 ppm at every band at codes 0, 512 and 1023, which is the resolution of a single period a band, and 141 ppm at f_max_mhz. The code step now measures the frequency before the step 3 to 6 ns after a fresh start, where it reads 400 to 1000 ppm below band 8 of the mid-scale sweep 80 ns after its start. At typical this moved step_slope from 0.905 to 0.930, while step_settled_4ns_pct (65.6 against 64.7) and step_settle_ns (6.11 against 6.16) moved little.

A band sweep that settles for 1.5 ns instead of 2 ns after each band switch was not taken. Over the runs above it moved single bands by up to 1800 ppm, worst at the switch of b3.

