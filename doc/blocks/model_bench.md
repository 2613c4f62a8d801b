# Model bench

The model bench measures every block figure that the link model reads, at one corner and on the netlists that signoff supplies, writes the model's input folder from those runs, and runs the model on it. `benches/link_bench.py` serves two command benches. As `model` it prints the model's figures with the block figures behind them. As `lane` it does the same and then runs the transistor lane (`benches/lane_run.py`) from the start file that the model wrote, and prints the lane's figures with the model's under a `model_` prefix. The two benches share no results, so the lane bench measures the blocks and runs the model again. No run folder holds a `.spiceinit`, so every ngspice run reads signoff's start-up file, and every run goes through `tools/spice_run.py`.

## Runs

The block runs come first, then the ring table, then the model. Any run that fails, any file that is missing or garbled and any figure that cannot be measured stops the bench with a message and exit status 1. A model that never locks still prints its figures, so its rows fail on them, but it writes no start file and the lane bench stops there.

| Run | Circuit | Analysis | Gives |
|---|---|---|---|
| ctle_small_signal | bench source of 50 Ω a side at the pads, rx_term, ctle and bias, eight slicers with their clocks held low as the ctle's load | ac, 1 MHz to 20 GHz, and noise at the ctle output | ctle_a0, ctle_fz_hz, ctle_fp1_hz, ctle_fp2_hz, the ctle's output noise |
| responses | bench transmitter of 50 Ω a side on all three pairs, the package trace with both aggressor pairs ended in 50 Ω, and the same front end | three ac sweeps from 0 to 20 GHz in 50 MHz steps, one pair driven at a time | responses.csv |
| slicer_search | bench source at the pads, the same front end, slicer 0 clocked at 500 MHz through sg13g2_buf_4, the other seven held low | transient with binary searches in the ngspice control loop | slicers.csv, trim_lsb_v, decision_delay_s |
| ring table | `build_table` in `tools/ring_table.py`, see below | idac DC sweep and ring transients | ring_table.csv, ring_ranges.csv, ring_settle_s |
| ring noise | `tools/ring_noise.py`: the bias block, the whole idac and the ring's input stack as the lane instantiates them, at the kept range | operating points at codes 480, 512 and 544, then noise from 1 kHz to 1 GHz | ring_noise.csv and the ring's noise figures |
| model | `build/model/gauro_model` on the input folder, built by `make -C model` | | the model's figures and `lane_start.txt` |

The front end of every run has the lane's estimated wire loads: 30 fF on each ctle output, 20 fF on each phase line, 15 fF on each slicer output and 30 fF on each control line, with the slicer outputs loaded by kit inverters. Control bits reach the blocks through kit cells.

## Ring table

The model's ring table comes from one call of `build_table`, which writes ring_table.csv, ring_ranges.csv, ring_settle.txt and ring_anchors.txt in the bench's `ring` folder. Its runs use the lane's step (25 ps) and tolerances (`set xtrtol=7`, `.option klu`).

The table is measured at the range that the logic's range search keeps at the corner, and ring_ranges.csv holds the search's probes (band 8 at code 512 at every range, with that range marked kept), as the ring page describes. The bench copies both files into the model's input folder. Either file missing, a garbled row, a range missing or given twice, probes that do not rise with the range, or a count of kept ranges other than one stops the bench. The model then scales the table to any other range by the ratio of the probes, and stops with exit status 3 when its own search keeps another range than the table's (see the model page), so the bench fails rather than hand the lane a start on a ring that the table does not describe.

| Run | Circuit | Gives |
|---|---|---|
| range probes | the ring at band 8 on the DC current that the idac and the bias block give at code 512 at each range, every range in turn in one run | ring_ranges.csv, the range that the search keeps on them, and the state that starts the sweep |
| idac sweep | DC sweep of every code at the kept range into the ring's diode (the idac bench's own sweep) | the current at every code |
| mid-scale sweep | ring and its buffers on an ideal source at each code's DC current, from the probe run's state, all sixteen bands in Gray order, 1.2 ns to settle and one period of every phase a band | each band's frequency at code 512 |
| idac code step | the unloaded ring on the idac and the bias block at band 8 of the kept range, a step from code 512 to 576 | ring_settle_s and the ring's slope d ln f / d ln I |
| unloaded anchors | ring and its buffers on an ideal source at the anchor code's current, 11 ns from the running pattern, measured from 7 to 11 ns; the nearer band once more at its code nearest the target on the table scaled to the first two | the anchors' frequencies |
| loaded anchor | the nearer band at that last code with the idac and the bias block, the eight slicers, the demux, the lane's wires, and rx_term and the CTLE driving the slicers from data at the pads (±0.4 V a side about 0.8 V behind 50 Ω, toggling at 809 MHz), 12 ns from the state of the nearer band's unloaded run at its last rising edge of ph0 with every bias at its operating point, measured from 6 to 12 ns; a run that finds no operating point is run once more with 10 TΩ from every node to ground | the ratio of the lane's circuit to the unloaded run |

Each band follows its mid-scale frequency with the ring's slope, at every code's DC current. The slope and ring_settle_s both come from the code step on the idac itself, because the idac's current after a code step need not follow its DC sweep: the divided idac of the idac note's third attempt overshot to three times its step and settled 0.45% below its DC current 13 ns after a step of 64 codes at slow. ring_settle_s is the time constant of the first-order response that loses the same phase against an instant step as the ring does, delay and slow tail included, which is the quantity that the model's first-order ring needs. `read_settle` hands it to the bench, and the model prints it as ring_settle_ns. The ring before the step must run within 0.5% of the kept range's probe, or build_table stops. The anchors are the two bands whose mid-scale frequencies lie either side of 500.15 MHz (2 GBd at +300 ppm), each at its code nearest that frequency, and the nearer one is the band whose mid-scale frequency lies closer to it. When every band lies on one side of the target at mid-scale, the band nearest it is anchored alone. The sweep reads the bands up to about 0.13% off, several codes' worth, so the nearer band's code is found again on the table scaled to the first unloaded anchors, which puts it within about a code of the model's lock. The loaded run is measured later than the unloaded ones because the divided idac settles slowly after the start: on the lane's circuit at typ, band 14 and code 500, the frequency fell by 212 ppm from the window of 7 to 11 ns to that of 16 to 24 ns, where the lane's snapshot measures (a run by hand while the anchors were built). The loaded run's ratio to the unloaded one carries the loads, the CTLE's share of the bias block and the real idac's current against its DC sweep to the other anchor. Each anchored band is scaled to its anchor, bands between them take the ratio interpolated across bands, and the other bands the ratio of the anchor on their side. The logic's band search keeps the band whose mid-scale count is nearest the target, so the model locks in an anchored band, near its anchor code. The bench fails when an anchor lies more than 1% from the sweep, because the sweep and the anchor would then not measure the same ring.

The sweep reads a band's frequency shortly after a band switch, from which the ring creeps back over several nanoseconds, so its errors differ from band to band by several hundred ppm (see the note on the ring table against the lane's ring). Away from the anchored bands the table carries those errors, and at codes far from 512 it also carries the curvature that one slope leaves out, about 0.2% at codes 0 and 1023 (runs of their own of band 14 at codes 0, 512 and 1023 at typ with the committed idac gave a slope of 0.92 below code 512 and 0.89 above). Both touch only the model's band and code searches, not the lock that the lane starts from. The ring bench builds its own table (`characterise` in the ring bench) from the runs described on the ring page.

## Ring noise

The clock path noise bench gives the ring's frequency noise from the design itself. Its deck holds the bias block and the whole idac by the lane's instance lines, the idac's code and range bits from kit buffers, the lane's wire loads on iref (30 fF) and iout (10 fF), a copy of the CTLE's tail diode on ictle, and the ring's input stack copied device by device from the ring's netlist (the extracted one in every configuration): the diode on iin, the leg from iin to vbp and the PMOS diode on vbp. The 400 starving gates and the extracted coupling capacitances are not copied, and the starving devices' own noise is not in the bench.

The first run takes the operating points at codes 480, 512 and 544 of the kept range. With the ring table's band 8 at the same codes they give df/dV on iin and on vdd − vbp. The second run is a `.noise` analysis (under sparse, because KLU breaks it) of the node fm = (k_n v(iin) + k_p (v(vdd) − v(vbp))) / 2, made by two controlled sources outside the IP, where k_n and k_p are those slopes. v(fm) is then the ring's FM noise in Hz/√Hz with the ring's NMOS and PMOS halves weighted alike, so a source that moves both gates counts once and one that moves vbp alone counts half. The bench writes it divided by the table's band 8 at code 512 as ring_noise.csv, and prints these figures. A third run gives each device's share at 1 MHz, summed by block.

| Figure | Definition |
|---|---|
| ring_fm_noise_hz_1mhz, ring_fm_noise_hz_3mhz, ring_fm_noise_hz_10mhz | FM noise in Hz/√Hz, log-log interpolated |
| ring_pn_dbc_1mhz | phase noise of the free ring at 1 MHz, 10 log10(S_f / (2 f²)) with S_f the one-sided FM density squared; row ring_phase_noise |
| ring_jitter_hp3mhz_ui | rms phase of the free ring behind a first-order 3 MHz high-pass, ∫ S_f / (4π² (f² + f_c²)) df in ring periods, times 4 UI |
| ring_dfdv_iin_mhz_per_mv, ring_dfdv_vbp_mhz_per_mv | the two slopes |
| ring_noise_iin_nv_1mhz | noise at iin alone at 1 MHz |
| ring_fm_noise_share_bias_pct, ring_fm_noise_share_idac_pct, ring_fm_noise_share_ring_pct | shares of the FM noise power at 1 MHz |

The row ring_phase_noise holds the phase noise at 1 MHz to −87 dBc/Hz, between the clock path that left the estimate above 1e-12 and the filtered one (note "Ring control-current noise"). Unit tests hold the jitter of a flat FM density to S/(8π f_c) (115 Hz/√Hz gives 0.0529 UI, a factor of 2 fails), the phase noise and the interpolation to known points, df/dV to three operating points with swapped nodes and signs failing, the device copy to both device orders, and a cut or garbled spectrum, log or csv to an error.

## Channel responses

responses.csv holds the differential voltage at the ctle input pins (behind rx_term, with the ctle as load) for a full step of one transmitter pair from its low to its high level, the other two pairs sending their common mode. The step is 1.6 V of open-circuit differential (800 mVppd into 100 Ω) with a linear edge of 100 ps (60 ps from 20 to 80%) centred on time 0. The grid is 5 ps and 24 UI long.

The path from the transmitter to the ctle input is linear apart from the ESD diodes and the gate capacitance, so the responses are taken from ac sweeps at the operating point rather than from a transient. Each sweep gives the ctle input for one volt of open-circuit differential on one pair. The product with the spectrum of the edge's derivative, swing · sinc(f · 100 ps), is transformed back by an inverse FFT on a 20 ns window and integrated, starting from the 0 Hz response times the low level. The bench fails when the victim falls, when it still moves by more than 1% of its swing in the last unit interval, or when the transformed slope has not died out in the last quarter of the window. A transient step of each pair through its own copy of the same circuits at typ, run by hand while the bench was built, agreed with the sweeps within 1.3 mV on the victim's 688 mV swing and within 0.23 mV on the 19.6 mV crosstalk peak.

## CTLE fit

The differential gain from the ctle's input pins to its outputs is fitted to A0 (1 + s/ωz) / ((1 + s/ωp1)(1 + s/ωp2)) with real poles, against the magnitude from 10 MHz to 4 GHz, by the search described in the note on the ctle fit. The largest error of the fit is printed. The bench fails when the gain at the lowest frequency is negative, because the outputs would then be swapped.

## Slicers

The threshold of a slicer is the differential at the ctle output at which its decision turns from 0 to 1. The model adds (trim − 32) · trim_lsb_v to it, so a higher code raises it, as in the cell.

The searches move the bench source's level and read the ctle output at each clock edge of slicer 0. Each search sets slicer 0's trim, waits one period and then halves its range at every decision, seven times.

| Search | Trim code | Range at the ctle output | Resolution |
|---|---|---|---|
| untrimmed threshold | 32 | −10 to +10 mV | 0.16 mV |
| step up | 40 | 0 to +32 mV | 0.25 mV |
| step down | 24 | −32 to 0 mV | 0.25 mV |

The threshold lies midway between the ctle outputs at the highest level read as 0 and the lowest level read as 1. trim_lsb_v is the mean of the two shifts per code, and the bench fails when a higher code lowers the threshold or when the two shifts differ by more than a factor of 2. The eight slicers are one cell on one bus at a corner without mismatch, so the threshold of slicer 0 is written for all eight. Their trims then come out at 32 from the model's calibration, as the lane's slicers need. The other slicers' kickback is left out: a run at typ with all eight clocked on their phases and slow ramps (271 CPU s) put the eight thresholds between −0.9 and +0.5 mV.

## Decision delay

After the searches the source alternates between the full data levels (±0.4 V at the pads) every period. decision_delay_s is the median, over the decisions that change q0, of the delay from ph0 rising through vdd/2 to q0 crossing vdd/2, counted only at edges where the ctle output is at least half its largest value at any of these edges. The bench fails when q0 turns against the sign of its input. The clock comes from a kit buffer with the lane's phase-line load rather than from the ring's own phase buffer, because a ring run with its loads costs about 5 CPU s a simulated ns (see the note on the model bench's cost). The model adds the delay to each sampling instant. Note that the change of the output comes well after the instant at which the slicer takes its input, which the lane bench put 67 ps after the clock at typ (aperture_ps).

## Noise

slicer_noise_v_rms is the root sum of squares of the ctle's output noise, integrated from 1 MHz to 10 GHz from the noise run, and 1.0 mV rms for the slicer's own input noise. The slicer's own noise is a stated figure, not a simulation, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Figures

The model's figures (see the model page) are printed under their own names: lock_time_us, log10_ber_poles_low, log10_ber_poles_high and margin_ui_1e15 are held by the specification's rows, and the eye, dither and the rest are informative. The bench adds these:

| Figure | Meaning |
|---|---|
| ctle_a0, ctle_fz_mhz, ctle_fp1_mhz, ctle_fp2_mhz | the fit |
| ctle_fit_error_db | largest error of the fit from 10 MHz to 4 GHz |
| ctle_noise_mv_rms, slicer_noise_mv_rms | the ctle's output noise and the noise at the slicer given to the model |
| slicer_offset_mv, trim_lsb_mv | untrimmed threshold of slicer 0 and the trim step |
| decision_delay_ps, decision_delay_spread_ps | median delay and its spread over the decisions |
| ring_f_mid_mhz, ring_f_min_mhz, ring_f_max_mhz | the table at band 8 code 512 and at its ends |
| ring_range0_mhz to ring_range7_mhz | the range probes |
| ring_settle_ns, table_range, range_kept, dither_ui_pp | printed by the model: the settling it used (from the real idac's code step), the table's range and the range its search kept, and its dither |
| ring_anchor_low_band, ring_anchor_low_code, ring_anchor_low_mhz, ring_anchor_low_sweep_ppm | the anchor in the lower band, its frequency and its offset from the sweep (high for the upper band, only when one band alone is anchored) |
| ring_anchor_shunt | 1 when a run behind the anchors found its operating point only with 10 TΩ from every node to ground, else 0. The lane's circuit at ss with bcs passives, 1.14 V and −40 °C finds none without it from any state of the ring tried (`make crossed`); at ff with wcs passives and −40 °C the shunt moved a loaded anchor by +24 ppm, about a tenth of a code (hand run of the anchor's deck) |
| response_swing_mv, response_crosstalk_mv | the victim's settled swing and the larger crosstalk peak at the ctle input |
| estimate_noise_mv_rms, estimate_rj_ui_rms, estimate_ring_jitter_ui_rms, estimate_jitter_ui_rms, estimate_spacing_error_ps, estimate_residual_mv | printed by the model: the noise, jitter (the ring's as the loop's wander under the ring noise), phase spacing error and slicer residual that its error estimate assumes |
| ring_fm_noise_hz_1mhz and the other figures of the ring noise | see Ring noise above |
| cpu_NAME_s | CPU time of each run |
| cpu_s | CPU time of the whole bench, ngspice and the model included |

The figures below are from the CI run of commit d921253 (`signoff run signoff/gauro.toml`, the model bench at each corner on the extracted ring with the other blocks from their schematics; the model's rows are estimates from the model).

| Figure | typ | slow | fast |
|---|---|---|---|
| ctle_a0 | 0.986 | 0.909 | 1.044 |
| ctle_fz_mhz | 231 | 194 | 283 |
| ctle_fp1_mhz, ctle_fp2_mhz | 1018, 1019 | 825, 825 | 1280, 1290 |
| ctle_fit_error_db | 0.34 | 0.29 | 0.37 |
| ctle_noise_mv_rms, slicer_noise_mv_rms | 0.82, 1.29 | 0.85, 1.31 | 0.75, 1.25 |
| slicer_offset_mv, trim_lsb_mv | −0.71, 1.85 | −0.41, 1.58 | −0.83, 2.21 |
| decision_delay_ps | 199 | 285 | 156 |
| ring_range0_mhz to ring_range7_mhz | 223.1, 273.1, 338.2, 417.5, 504.9, 609.5, 727.5, 847.0 | 213.1, 257.3, 314.5, 381.9, 454.0, 536.2, 623.0, 703.5 | 225.0, 277.7, 346.7, 433.0, 531.6, 654.1, 798.4, 951.6 |
| table_range, range_kept | 4, 4 | 5, 5 | 4, 4 |
| ring_f_mid_mhz, ring_f_min_mhz, ring_f_max_mhz | 505.2, 362.1, 687.7 | 536.7, 389.6, 725.2 | 531.8, 381.7, 717.3 |
| ring_settle_ns | 4.52 | 4.70 | 4.08 |
| ring_anchor_shunt | 0 | 0 | 0 |
| response_swing_mv, response_crosstalk_mv | 687.8, 19.6 | 721.9, 20.5 | 653.4, 18.8 |
| ring_fm_noise_hz_1mhz, _3mhz, _10mhz | 47.0, 35.5, 31.1 | 38.5, 29.3, 25.7 | 53.8, 39.2, 33.8 |
| ring_pn_dbc_1mhz | −89.6 | −91.3 | −88.4 |
| ring_jitter_hp3mhz_ui | 0.036 | 0.030 | 0.043 |
| ring_dfdv_iin_mhz_per_mv | 3.89 | 2.61 | 5.34 |
| ring_fm_noise_share_bias_pct, _idac_pct, _ring_pct | 0.2, 48.8, 51.0 | 0.1, 48.9, 51.0 | 0.2, 50.9, 48.9 |
| lock_time_us | 78.37 | 79.17 | 84.02 |
| log10_ber_poles_low, log10_ber_poles_high | −15.9, −16.7 | −17.2, −20.6 | −16.1, −17.2 |
| margin_ui_1e15 | 0.010 | 0.026 | 0.020 |
| estimate_ring_jitter_ui_rms, estimate_jitter_ui_rms | 0.042, 0.046 | 0.036, 0.040 | 0.044, 0.047 |
| noisy_runs_unlocked | 0 | 0 | 0 |
| dither_ui_pp | 0.095 | 0.069 | 0.087 |
| cpu_ring_table_s, cpu_ring_noise_s, cpu_model_s, cpu_s | 149, 20, 13, 224 | 144, 17, 13, 215 | 186, 28, 13, 272 |

The ring table's runs (range probes, idac sweep, band sweep, the real idac's code step and the anchors) take most of the bench's time, and the bench took 224, 215 and 272 CPU s at typ, slow and fast in that run, with `make crossed` running beside it, under its 300 CPU s budget there but over it in earlier runs on a slower machine (pending list, model_bench_runtime). Earlier tables of this page, from hand runs on working trees before the range trim and before the rebuilt estimate, are in the history of commit 0b64a26 and are not made again by any committed target.
