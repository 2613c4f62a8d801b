# Ring control-current noise

The ring's frequency follows the current that the idac mirrors from the bias block, so the thermal and flicker noise of every device on that path modulates it. The idac's reference was the VGS/R loop's 13 µA, copied about 4.5 times in the bias block and about twice again in the idac, and nothing filtered it between that loop and the ring's starving devices. No bench simulated noise in the clock path (the ring bench and the lane are noiseless transients), and the model's estimate took a stated ring jitter of 0.012 UI rms as the pessimistic end of a ring of −95 to −100 dBc/Hz behind a 3 to 7 MHz loop.

## The fault

The clock path noise bench (`tools/ring_noise.py`, run by the model bench) now gives the ring's FM noise from a `.noise` run of the bias block, the idac and the ring's input stack as the lane instantiates them, weighted by the ring's df/dV on iin and vbp from the ring table, and the model runs its loop with that noise on the ring. On the clock path as it was (commit 87df82f, `signoff sim signoff/gauro.toml model --corner C -j 1`, model on the schematic blocks with the extracted ring):

| Figure | typ | slow | fast |
|---|---|---|---|
| FM noise at 1 MHz | 138.5 Hz/√Hz | 129.1 | 146.2 |
| phase noise at 1 MHz | −80.2 dBc/Hz | −80.8 | −79.7 |
| share of the bias block in that noise | 79 % | 82 % | 77 % |
| loop's wander under the noise (estimate_ring_jitter_ui_rms) | 0.155 UI rms | 0.174 | 0.152 |
| ber_poles_low, ber_poles_high (log10, estimate) | −2.68, −2.74 | −2.26, −2.37 | −2.97, −3.02 |
| lock runs that ended in the error step | 4 of 32 | 2 of 32 | 7 of 32 |

The loop is slew-limited: one kick moves the phase about 5 ps an update, while the noise at its 1 MHz level, taken as white, walks the phase about 17 ps rms over the same 8 ns.

## What the loop needs

Model runs on the typ inputs of that commit with the bench's spectrum scaled (a scratch build of the model that also took the kick gain and the integral step from outside, not kept) showed where the noise hurts. Halving the whole spectrum left log10 −8.9, a quarter −29. A quarter from 0.3 to 30 MHz alone gave −22, while a quarter below 1 MHz alone or above 10 MHz alone gave −4.2 and −2.7. A kick gain of 4 cut the wander to 0.10 UI but doubled the dither to 0.16 UIpp and never reached −12 on the spectra tried, and a four times larger integral step gained 0 to 5 decades. The noise therefore had to fall about three times from 300 kHz to 10 MHz, and the loop is left as it was.

## Attempts

1. An RC low-pass (1 Mohm rhigh, 5 pF) on the gates of the bias block's output units. It removes the VGS/R loop's noise but leaves the idac's diode, its units and the ring's diode: 73 Hz/√Hz at 1 MHz at typ (−85.7 dBc/Hz), and the model read −5.0. Not kept.
2. The low-pass inside the idac as well, between its reference diode and every copy that feeds iout (scratch netlist, 4 Mohm and 10 pF, no bypass): 48 Hz/√Hz at 1 MHz, and −15.8, −17.6 and −15.7 at typ, slow and fast with the poles low. A range step moves the diode's VSG, and the filter alone takes tens of µs to follow, so the range search would count a ring that has not moved.
3. The same filter with a bypass switch across its resistor, turned on by each range bit compared with an RC-delayed copy. The operating point then failed gmin stepping in every deck (source stepping took 16 CPU s), because the delayed nodes move with gmin during the homotopy. The gate leakage of the copies (about 0.13 nA at typ) dropped 1.5 mV across 4 Mohm, 2.5 % of the current, which rebuilds with the filter's time constant after every bypass.
4. Commit 631d73e. Capacitively coupled edge detectors, whose nodes rest at vss, hold the bypass for about 2.3 µs after every edge of r0, r1 or r2, and the switch is released over about 0.5 µs through a resistor on its gate, so that its channel charge and the leakage drop settle while it still conducts. A fast release (a 2 µm switch with a half-size dummy) had left −0.3 to −0.6 % after the bypass at typ and slow and +0.3 % at fast, decaying over about 20 µs. A model build that added such a step, decaying over 20 µs, after every range change (not kept) lost lock in one start band at fast with +0.6 % and at typ and fast with −0.8 %, and held every row at ±0.3 % and ±0.15 %. With the slow release the residual was +0.02, 0.00 and +0.17 % 1 µs after the bypass (scratch runs of the step deck, 25 µs long). The filter was 1 Mohm and 20 pF, with only the copies that feed iout behind it, and a 5 pF capacitor on the cascode gate removes its noise, which reaches the units through their low drain voltage.
5. `make crossed` on that design found three faults. At slow_cold the 4 µm switch, whose gate sits only about 0.6 V below iref there, left a probe 1.39 % off (idac_range_settle), and commit 16bfeb0 widened it to 12 µm with a slower release. At fast_hot and fast_hot_low the residual read 0.32 and 0.31 % (idac_range_residual), because the gate leakage, and so the drop that a bypass removes, is largest hot. And idac_dnl_min read −0.81 LSB on two samples at fast_hot, against −0.54 on one before: the filter's devices, placed in the middle of idac_core, had moved the mismatch draws of every device after them.
6. Commit 2f81c31. 0.5 Mohm and 30 pF, with every copy but the long ones of the bus drops on irefq, so that the replicas follow the units' densities, which halves the drop (0.11 mV at typ, 0.22 mV at fast_hot). The larger capacitor slowed the bypass at slow_cold again (0.60 %), and an 18 µm switch did worse (0.99 %). A 12 µm switch in a well tied to iref, which takes the body effect out of its threshold, read 0.13 to 0.35 % and a residual of 0.02 to 0.19 % at typ, slow, fast, slow_cold and fast_hot, and the filter's devices now follow every other device of the core, so sample 6 at fast_hot reads −0.54 LSB again. CI of that commit then failed: with the well on iref, the lane's snapshot deck at slow found no operating point by gmin or source stepping, fell back to ngspice's transient operating point, which leaves the ring latched, and the lane stopped with "the ring does not run between 16.0 and 24.0 ns".
7. Commit a3f874c. 0.5 Mohm and 20 pF (near 16 kHz) with the 12 µm switch in the ordinary well. The snapshot deck at slow then converges by dynamic gmin stepping (the idac of commit cdd5030 needed source stepping there), and `signoff sim` of idac_settle reads a count error of 0.16, 0.28 and 0.33 % and a residual of 0.003, 0.12 and 0.19 % at typ, slow_cold and fast_hot. The clock path noise bench reads 47.7 Hz/√Hz at 1 MHz at typ (−89.4 dBc/Hz), as with 30 pF.

8. `make crossed` on commit 2c2ffbb (the filter of attempt 7) found two faults at crossings. At ss with bcs passives, 1.14 V and −40 °C the switch, with little gate drive there, turns off early in its release, and the rest of its gate's swing couples into irefq: idac_range_residual read 0.34 %, and the current went on to 0.46 % low. At ff with wcs passives and −40 °C the bypass lasted 3.5 µs, past the end of the step run (the bench then stopped, and its run is now 8.7 µs long); the current during the bypass stood 0.63 % above the settled one, because the copies' gate leakage drops most across the resistor where rhigh is highest, so the range search there counts 0.6 % off and the residual stays near that for µs. Runs of idac_settle at typ, slow, fast and the five crossings on scratch copies of the idac: a 6 µm dummy on irefq, whose gate falls through the same 1 MΩ and 1.2 pF as the switch's rises, cancelled the first fault (0.001 %) and overshot elsewhere (0.26 % at fast, 0.32 % at fast_hot, 0.48 % at fast_cold_wcs); 0.33 MΩ with 30 pF slowed the bypass at slow_cold (count error 0.56 %) and left fast_cold_wcs at 0.35 %; 0.25 MΩ and 20 pF with a 2 µm dummy left 0.250 % and 0.239 % at fast_cold_wcs and slow_cold_bcs.
9. 0.17 MΩ and 20 pF (near 48 kHz) with a 3 µm dummy met both rows at every corner and crossing (count error at most 0.21 %, residual at most 0.18 %). The higher pole passes more of the bias block's and the diode's noise below a few hundred kHz: `tools/ring_noise.py` on the ring tables of those `make crossed` runs read −87.6 against −88.3 dBc/Hz at fast_hot, and the model bench on a scratch copy read a wander of 0.051 UI rms at typ against 0.042 and ber_poles_low −11.42 at typ and −12.31 at fast. A larger capacitor with a wider switch (0.25 MΩ, 40 pF and 24 µm; 0.17 MΩ, 60 pF and 36 µm) could not follow a range step at ss and −40 °C: the count error read 8.8 % at slow_cold, or the step reached 4 to 15 % of its 25 % before the count. Neither was kept.
10. Commit 38fdb33: 0.5 MΩ and 20 pF with a 2 µm dummy, the smallest that brought slow_cold_bcs within the residual row 1 µs after the bypass (0.23 %); its current still went on to 0.30 % low a µs later, fast_hot and fast_hot_low rose to 0.23 %, and fast_cold_wcs missed both rows on the static drop (0.56 % and 0.54 %). The CI run of commit acc754e, with that dummy, then stopped the transistor lane at fast at 96.6 ns with "timestep too small" in the termination's ESD diode, where the lane of the same circuit without the dummy has run in every CI run since the filter. The dummy was taken out again (kept: the filter of attempt 7), and the misses at slow_cold_bcs and fast_cold_wcs stand on the pending list (crossed_idac_settle).

The same `make crossed` also stopped two benches before any figure. The model bench at slow_cold and slow_cold_bcs found no operating point for its loaded anchor by any of ngspice's methods; held at other instants of the ring's cycle the circuit found one at slow_cold and none at slow_cold_bcs, and with 10 TΩ from every node to ground it found one at both. Such a run is now made again with that shunt, which moved an anchor at fast_cold_wcs by +24 ppm, and the bench prints ring_anchor_shunt. The idac bench's range deck found no operating point on one mismatch sample at fast_hot_low under KLU and does under the sparse solver; under the sparse solver alone, slow sample 2 found none in CI (commit 38fdb33), so the deck now runs under KLU and again under the sparse solver only when KLU finds none (the two agree within 1 ppm where both solve). The clock path noise bench at fast_cold_wcs then ran past its 2 CPU minutes: its operating points took 12 CPU s with ngspice's default of 50 iterations a sweep point and more than 2 minutes with the 400 that commit 2c2ffbb had given it, so it has the default again (commit acc754e).

## Result

The CI run of commit d921253 (the circuit of attempt 7 with the bench changes above; `signoff run signoff/gauro.toml`, model bench on the schematic blocks with the extracted ring):

| Figure | typ | slow | fast |
|---|---|---|---|
| FM noise at 1 MHz | 47.0 Hz/√Hz | 38.5 | 53.8 |
| phase noise at 1 MHz (row ring_phase_noise) | −89.6 dBc/Hz | −91.3 | −88.4 |
| share of the ring's own input stack | 51 % | 51 % | 49 % |
| loop's wander under the noise | 0.042 UI rms | 0.036 | 0.044 |
| ber_poles_low, ber_poles_high | −15.9, −16.7 | −17.2, −20.6 | −16.1, −17.2 |
| lock_time | 78.4 µs | 79.2 | 84.0 |
| margin_1e15 (stretch) | 0.010 UI | 0.026 | 0.020 |
| idac_range_settle, idac_range_residual | 0.16, 0.003 % | 0.17, 0.032 % | 0.34, 0.081 % |

The ring's own diode now carries half the noise, most of it flicker at 1 MHz, and the idac's output units most of the rest. The stretch row margin_1e15 is missed: its 0.10 UI no longer fits beside 0.036 to 0.044 UI rms of wander. The bench covers the control path only, so the noise of the ring's own stage devices is not in it.

The residual row reads the instant 1 µs after the bypass. After it the current goes on falling on the charge of the switch's release, which the filter returns over 10 µs: it is 0.21, 0.13 and 0.19 % low at typ, slow and fast when the step run ends 3.4 to 4.1 µs after the bypass, and its lowest point is not measured (pending list, idac_residual_tail).

`make crossed` on commit d921253: at the five crossings the model locks within 79.0 to 92.1 µs, its error-rate estimates read log10 −14.2 or below and the clock path −88.3 to −90.9 dBc/Hz; the loaded anchor needed the shunt at slow_cold and slow_cold_bcs. The range settling misses both rows at fast_cold_wcs (0.60 % and 0.57 %) and the residual at slow_cold_bcs (0.34 %), which stand on the pending list (crossed_idac_settle).
