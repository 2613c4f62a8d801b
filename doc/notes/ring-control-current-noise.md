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
7. Kept (commit a3f874c). 0.5 Mohm and 20 pF (near 16 kHz) with the 12 µm switch in the ordinary well. The snapshot deck at slow then converges by dynamic gmin stepping (the idac of commit cdd5030 needed source stepping there), and `signoff sim` of idac_settle reads a count error of 0.16, 0.28 and 0.33 % and a residual of 0.003, 0.12 and 0.19 % at typ, slow_cold and fast_hot. The clock path noise bench reads 47.7 Hz/√Hz at 1 MHz at typ (−89.4 dBc/Hz), as with 30 pF.

## Result

On commit 631d73e (attempt 4), `signoff sim signoff/gauro.toml model --corner C -j 1`:

| Figure | typ | slow | fast |
|---|---|---|---|
| FM noise at 1 MHz | 47.6 Hz/√Hz | 38.1 | 52.8 |
| phase noise at 1 MHz (row ring_phase_noise) | −89.5 dBc/Hz | −91.4 | −88.6 |
| share of the ring's own input stack | 52 % | 52 % | 51 % |
| loop's wander under the noise | 0.038 UI rms | 0.033 | 0.043 |
| ber_poles_low, ber_poles_high | −17.0, −18.8 | −18.6, −21.0 | −18.1, −17.4 |
| lock_time | 78.4 µs | 79.2 | 87.5 |
| margin_1e15 (stretch) | 0.030 UI | 0.061 | 0.036 |

The ring's own diode now carries half the noise, most of it flicker at 1 MHz, and the idac's output units most of the rest. The stretch row margin_1e15 is missed: its 0.10 UI no longer fits beside 0.033 to 0.043 UI rms of wander. The bench covers the control path only, so the starving devices' own noise inside the ring is not in it.
