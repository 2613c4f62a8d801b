# Ring phase spacing, third attempt

The latch that holds the two halves of each ring stage together now has eight PMOS starving units and two NMOS starving units, against four of each before. Its PMOS half runs at half the stage current and its NMOS half at an eighth. The stage, the bias and the phase buffers are unchanged. The change lowers the worst phase spacing error over the five mismatch samples from 14.7 to 14.1 ps at the typical corner, from 15.4 to 14.7 ps at the slow corner and from 17.8 to 16.0 ps at the fast corner. That is small, and the row ring_phase_spacing stays open. The change was made in a copy of the ring that was not committed, so `cells/ring.sp` keeps a latch of equal PMOS and NMOS units. Every run named in this note was made in a scratch folder outside the project that was not kept, on that copy or on decks and cells that no commit holds, so no committed target makes these figures again.

Most of the error comes from the NMOS starving devices and from the three phase-buffer inverters. NMOS starving units of four times the gate area cut the worst error of three samples from 14.7 to 10.7 ps, but on iin they delay 90% of a code step at the slow corner beyond 14 ns, and on a bias node of their own they lower the slope at the slow corner and leave the ring latched after the enable sequence. Neither the complementary-input first buffer stage that the note on the ring phase spacing proposed nor larger buffer inverters gave a change that could be taken.

## Mismatch draws

The kit draws the mismatch of every instance in netlist order, and the idac is placed ahead of the ring in the bench decks. The idac in the tree was replaced during this work, after which the present ring read 8.7, 14.7, 14.4, 9.0 and 11.3 ps at typical over samples 1 to 5, against 11.3, 19.1, 13.6, 16.4 and 7.6 ps before. Every comparison below is therefore made with one idac, which each table names. A change of m or of sizes keeps the draws of every device, and devices added at the end of the ring keep the draws of those above them.

The kit draws no random numbers for an instance whose mismatch is switched off (mm_ok = 0), so a run with the mismatch of one group of devices only is a sample of its own and not a share of the signoff sample. The kit also draws one width and one length deviation (4 nm and 2 nm) for each instance, which m does not divide. Both count in full for the sixteen-unit starving devices (0.4% each on a 1 µm by 0.5 µm unit), and a 2 nm length deviation is 1.5% of a minimum-length device.

## Sources of the error

All runs in this and the next two sections are hand runs of the schematic (ring, idac, bias, slicers and demux, band 8, code 512), made the way the ring_spacing bench makes them. With the idac of the last commit, the typical corner and the kit's mismatch in one group of devices only, the worst spacing error of a sample was as follows.

| Devices with mismatch | Seed 2 | Seed 4 |
|---|---|---|
| none | 0.8 ps | |
| NMOS starving units | 11.3 ps | 8.1 ps |
| second and third buffer inverters | 6.9 ps | 3.5 ps |
| first buffer inverter | 5.2 ps | 5.4 ps |
| stage switches | 4.0 ps | 2.0 ps |
| latch (starving units and switches) | 3.8 ps | 2.5 ps |
| PMOS starving units | 2.0 ps | 1.8 ps |
| kick devices | 1.5 ps | 1.1 ps |
| slicers, demux, idac and bias | 1.4 ps | 0.9 ps |
| band switches | 1.0 ps | 0.9 ps |

The NMOS starving units dominate because a 1 µm by 0.5 µm unit at 13 µA has a small overdrive (about 0.19 V), so the 1.4 mV threshold deviation of a sixteen-unit device moves its current by about 1.5%. A starving current error shifts the stage delay and also the slope of the node, which moves the buffer delay the same way.

A phase buffer takes 305 ps from its ring node at vdd/2 to its phase at vdd/2 (172, 78 and 54 ps in the three inverters), more than an eighth of the period, because the ring node slews slowly (221 ps from 70% to 30% of vdd). With only the buffers' mismatch, the delays of the eight buffers of a sample spread by 1.2 to 1.9 ps (one standard deviation) for every sizing tried below, and the three inverters contributed about equally.

## Larger NMOS starving units

Larger units at the same W/L keep the slope d ln f / d ln I, but their gates load iin, which the idac charges. Units on a node vbn of their own, fed by a PMOS mirror, leave iin fast but add a mirror whose channel-length modulation lowers the slope, and vbn came up only after the kick was released, so the ring stayed latched after the enable sequence at the slow corner. Slope and settling are from hand runs of ring, idac and bias without loads at the slow corner (slope between codes 342 and 682, settling after a step from code 512 to 576 at band 8), and the spacing errors from loaded runs at the typical corner.

With the idac of the last commit:

| Change | Worst spacing error, seeds 1 to 5 | Frequency at band 8, seed 2 | Slope at slow |
|---|---|---|---|
| none | 11.3, 19.1, 13.6, 16.4, 7.6 ps | 430 MHz | 0.801 |
| NMOS units 1 µm by 0.5 µm on vbn (PMOS leg and NMOS diode of 32 units) | 18.3, 15.9 ps (seeds 2 and 4) | 438 MHz | 0.746 |
| as above, units 2 µm by 1 µm | 17.6, 10.0 ps (seeds 2 and 4) | 482 MHz | |
| as above, units 1.5 µm by 1.5 µm | 15.1, 8.6 ps (seeds 2 and 4) | 506 MHz | 0.701 |
| as above, units 1.5 µm by 1.5 µm, first buffer inverter 2/4 µm and second 3/6 µm | 6.8, 14.1, 8.0, 8.5, 6.2 ps | 446 MHz | 0.68 to 0.73 (ring bench) |

The last row also took 5.17 ns to reach 90% of a code step at slow (ring bench), against 4.79 ns in the ring block description, and stayed latched after the enable sequence. Units of 2 µm by 0.7 µm to 3 µm by 0.7 µm on vbn gave a slope of 0.76. Units with a larger gate area raised the frequency at band 8, by up to 43% with 2 µm by 2 µm units, which was not examined further.

With the idac now in the tree (the 1.4 µm by 0.7 µm units on iin kept the slope at slow at 0.801 with the idac of the last commit, as the present ring):

| Change | Worst spacing error, seeds 1 to 5 | Slope at slow | 90% of a code step at slow | Restart at slow |
|---|---|---|---|---|
| none (spacing from the signoff runs) | 8.7, 14.7, 14.4, 9.0, 11.3 ps | | 4.82 ns | ph0 rises 3 times |
| NMOS units 1.4 µm by 0.7 µm on iin | 11.4, 7.8, 9.8 ps (seeds 3 to 5) | | 6.63 ns | ph0 rises 3 times (ring bench) |
| NMOS units 2 µm by 1 µm on iin | 7.4, 10.7, 8.8 ps (seeds 1 to 3) | 0.799 | above 90% only after 14 ns | |
| NMOS units 2 µm by 1 µm on vbn, fed from iin through a PMOS mirror of its own | 11.0 ps (seed 2) | 0.766 | | stayed latched |
| as above, and the PMOS bias leg on vbn so that the NMOS side comes up first | | | | stayed latched |

## Phase buffers

With the idac of the last commit and mismatch in the buffers only (seeds 2, 4 and 1), these sizings gave the following worst errors.

| First stage | Other stages | Worst spacing error | Frequency at band 8 |
|---|---|---|---|
| inverter 1/2 µm at 0.3 µm (present) | 1.5/3 µm, 4/8 µm | 4.7, 4.2, 7.6 ps | 418 to 426 MHz |
| inverter 2/4 µm at 0.3 µm | as present | 4.2, 4.3, 6.7 ps | 375 to 382 MHz |
| inverter 2/4 µm at 0.3 µm | 3/6 µm, 4/8 µm | 4.2, 3.9, 4.1 ps | 377 to 384 MHz |
| as present, with a cross-coupled inverter pair between the first-stage outputs of complementary phases | as present | 6.4, 6.1, 6.8 ps | 419 to 427 MHz |
| as present, with the pair between the second-stage outputs | as present | 3.1, 4.4, 8.9 ps | 418 to 426 MHz |
| NMOS pair of 2 µm by 0.3 µm on both complementary nodes, PMOS mirror, 52 µA tail from iin | as present | 11.5, 20.5, 19.1 ps | 409 to 417 MHz |
| the same pair at 4 µm with a 104 µA tail | as present | 10.6, 10.6, 10.7 ps | 361 to 368 MHz |

The complementary-input stage doubles the input slope, but its output slews at the tail current into the next gate, far slower than an inverter's, so the second and third inverters see a slow edge and their mismatch grows. Each first-stage enlargement that helped also cost about 10% of the frequency, which the band union cannot spare. On the vbn ring above, second and third stages at 0.2 µm and 0.25 µm length with widths raised to match gave no clear gain (3.9 to 4.8 ps over seeds 1 to 3, against 3.7 to 4.8 ps with the doubled first and second inverters at minimum length).

## Latch

With the idac now in the tree and every device's mismatch, only m of the latch starving units changed, so every run keeps the draws of the present ring.

| Latch PMOS and NMOS units | Worst spacing error, seeds 1 to 5 | Frequency at band 8, seed 2 | Slope at slow | 90% of a code step at slow |
|---|---|---|---|---|
| 4 and 4 (present, spacing from the signoff runs) | 8.7, 14.7, 14.4, 9.0, 11.3 ps | 427 MHz | | 4.82 ns |
| 8 and 8 | 8.1, 14.9, 14.7, 8.2, 10.7 ps | 415 MHz | 0.824 | 5.42 ns |
| 8 and 4 | 8.2, 14.0, 14.5, 8.3, 10.4 ps | 421 MHz | 0.815 | 4.80 ns |
| 12 and 4 | 8.4, 14.7, 14.2, 8.2, 9.9 ps | 418 MHz | 0.819 | 5.00 ns |
| 8 and 6 | 14.5, 14.4, 10.4 ps (seeds 2, 3 and 5) | 418 MHz | 0.819 | 5.08 ns |
| 8 and 2 (taken) | 8.3, 14.1, 13.6, 8.4, 10.9 ps | 427 MHz | 0.809 | 4.79 ns |

The taken latch lowers every sample by 0.3 to 0.8 ps at typical. At slow and fast (results below) it lowers eight of the ten samples and raises two by 0.1 and 1.1 ps. The PMOS latch units load vbp and not iin, and two NMOS units take sixteen units of gate off iin, which keeps the code-step settling as fast as before. The present ring's slope in this hand run was 0.801, with the idac of the last commit.

## Results

The figures below come from `signoff sim` on the schematics of ring, idac, bias, slicer and demux, with a copy of the sign-off configuration whose ring schematic is the ring copy, and for the present ring with a copy pointing at an unchanged copy of the cell, both kept outside the project and not committed. Both ran with the idac then in the tree (runs `final_*` and `present_*`).

| Figure | Corner | Present ring | Ring copy |
|---|---|---|---|
| spacing_error_ps of samples 1 to 5 (ring_spacing) | typ | 8.7, 14.7, 14.4, 9.0, 11.3 | 8.3, 14.1, 13.6, 8.4, 10.9 |
| | slow | 10.3, 15.4, 11.2, 11.1, 12.3 | 9.3, 14.7, 11.3, 11.1, 11.8 |
| | fast | 9.5, 14.4, 17.8, 9.0, 10.3 | 8.1, 12.6, 16.0, 7.4, 11.4 |
| coverage_pct | typ, fast | 100, 100 | 100, 100 |
| f_max_mhz (ring_600 at typ) | typ, fast | 586.9, 569.9 | 585.9, 569.7 |
| f_mid_mhz (band 8, code 512, loaded) | typ | 417.8 | 417.2 |
| slope_min to slope_max | typ | 0.904 to 0.909 | 0.906 to 0.912 |
| | fast | 0.970 to 0.987 | 0.977 to 0.994 |
| step_settled_4ns_pct, step_settle_ns | typ | 89.1, 4.06 ns | 93.1, 3.70 ns |
| | fast | 94.5, 3.44 ns | 93.5, 3.82 ns |
| restart_ok, restart_ns | typ | 1, 6.42 ns | 1, 8.94 ns |
| | fast | 1, 8.31 ns | 1, 8.46 ns |
| ring supply current (vdd of the ring) at band 8, code 512, loaded | typ | 1432.9 µA | 1431.9 µA |
| power_mw (ring and idac) | typ | 1.97 | 1.97 |
| cpu_s of the ring bench | typ, fast | 365, 396 | 346, 384 |

At the slow corner the ring bench stopped at its restart check for both rings ("ph0 rises 3 times after the restart, too few to judge"), so it printed no figures. The first rising edge of ph0 came 6.7 ns (present ring) and 6.3 ns (ring copy) after en rose, and the periods that followed (2.5 to 3.1 ns) were still longer than the 2.43 ns of the loaded run at band 8. The table and code-step runs had finished, and the bench's own band figures and step response, applied to their output files, give the following.

| Figure at slow | Present ring | Ring copy |
|---|---|---|
| coverage_pct | 100 | 100 |
| f_min_mhz to f_max_mhz | 290.4 to 579.3 | 290.0 to 578.3 |
| slope_min to slope_max | 0.794 to 0.811 | 0.800 to 0.814 |
| step_settled_4ns_pct, step_settle_ns | 82.8, 4.86 ns | 82.7, 4.70 ns |

Both rings miss ring_600 at typ (586.9 and 585.9 MHz) with the idac now in the tree, whose span above mid-scale is 14.8% against 16.2% before. Both ring benches took more than 5 CPU minutes at typ and fast, and the ring_spacing bench took 54 to 82 CPU seconds a sample for either ring, against 30 to 42 s for the present ring with the idac of the last commit earlier the same day (run `base_typ`), on a machine shared with other runs. The CPU figures therefore compare the two rings only with each other. The ring copy restarts 2.5 ns later at typ, and its code step at fast overshoots to 104% of the frequency step.

## Open

The row ring_phase_spacing stays open at 14.1 ps (typical), 14.7 ps (slow) and 16.0 ps (fast). Halving it needs the NMOS starving devices at about four times their gate area without loading iin, which in turn needs a mirror that keeps the slope (a cascoded or replica-biased leg) and a start-up that brings their bias node up before the kick is released, together with a phase buffer whose delay is well under the present 305 ps.
