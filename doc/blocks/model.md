# Link model

The link model is a bit-by-bit C++ simulator of the slice built around rx_logic itself. The logic is compiled by Verilator from the same `rtl/` sources that run in d_cosim, and the model drives its clocks, data and register port from event to event. The analog path is reduced to equations whose parameters come from the block simulations at one corner: the channel's step responses, the CTLE's fitted poles and zero, the ring's frequency at every band and code of one range with a probe at every range, the ring's settling after a code step, the slicers' offsets and noise, and the delay from a ring node to a slicer decision. The model trains the loop (lock time, the start state of the transistor lane) and estimates the error rate and the timing margin, which no transistor run can reach.

## Build and use

| Command | Result |
|---|---|
| `make -C model` | `build/model/gauro_model` and `build/model/logic_bench`, with the logic from `verilator --cc --build -O2` over the files that `make -C rtl sources` lists |
| `make -C model test` | unit tests of the equations on the hand-made inputs, prints `N checks, M failed` and fails on any failure |
| `make -C model run` | the model on the hand-made inputs, into `build/model/run` |
| `make -C model bench` | the logic bench on the hand-made inputs |
| `gauro_model FOLDER --out DIR [--seeds N] [--prbs 7\|15]` | every figure below for the corner in FOLDER, and `DIR/lane_start.txt`, with N aggressor phases (4) and the victim's pattern (PRBS7) |
| `logic_bench FOLDER` | the verdict of each case and `failures = N` |

The hand-made inputs are written by `tests/cases/model/make_inputs.py`. Their channel is a 100 ps ramp behind 0.6 ns of delay, poles at 0.8 and 3 GHz and a 15% tail with a 160 MHz pole, about 6 dB down at 1 GHz, with far-end crosstalk of 4 and 5 ps times the victim's slope. Their ring table has bands from 340 MHz rising by 5.5% a band, ±15% of span over the codes and a step of +0.2 LSB at every 16-code carry, and the CTLE is the fit at the typical corner. The table stands for range 4, and the generated ring_ranges.csv moves band 8 at code 512 (522.8 MHz) by a factor of 1.21 a range, from 243.9 MHz at range 0 to 926.1 MHz at range 7, which is what a range step of 1.25 in current gives at a slope of about 0.85.

## Inputs

The model reads one folder per corner. A missing file, a missing or repeated field, a value that is not a finite number, a wrong header, an uneven time grid or an incomplete table stops it with a message naming the file and line, and exit status 2.

| File | Content |
|---|---|
| blocks.txt | `name = value` lines: corner, vdd, temp_c, ctle_a0, ctle_fz_hz, ctle_fp1_hz, ctle_fp2_hz, decision_delay_s, ring_settle_s, slicer_noise_v_rms, trim_lsb_v, response_step_s |
| responses.csv | `time_s,victim_v,aggressor1_v,aggressor2_v`, differential voltage at the CTLE input for a full step of each transmitter pair from its low to its high level at time 0, on a uniform grid of response_step_s (at most 20 ps) |
| ring_table.csv | `band,code,f_hz`, all 16 × 1024 rows, measured at one range |
| ring_ranges.csv | `range,f_hz,kept`, band 8 at code 512 for every range 0 to 7, rising with the range, with kept = 1 on exactly the range at which ring_table.csv was measured |
| slicers.csv | `slicer,offset_v`, the untrimmed offset at the slicer input of slicers 0 to 3 (data) and 4 to 7 (edge) |
| ring_noise.csv | `frequency_hz,fractional_fm_per_rthz`, the one-sided amplitude density of the ring's fractional frequency deviation δf/f from the clock path noise bench, at least two rows, ascending, every value positive |

The table at band 8 and code 512 must lie within 5% of the probe of its kept range, because a neighbouring range lies about 21% away and a table taken at another range would otherwise pass. Only the change of each response from its value at time 0 is used, and each pair's two levels are taken to lie symmetric about zero. An offset in the responses is therefore ignored.

## Transmitter and line

Each pair sends NRZ at 2 GBd × (1 + ppm·10⁻⁶). The victim sends PRBS7 from the all-ones state, and each aggressor sends PRBS15 from its own seeded state at its own seeded phase, so the three data streams are independent. The edge before bit k of a pair lies at

t_k = (k + φ + d_k + r_k) T + (A_sj / 2) T sin(2π f_sj (k + φ) T)

where T is the unit interval, φ the pair's phase, d_k = +0.025 for a rising and −0.025 for a falling edge (0.05 UIpp of duty-cycle distortion, ones shortened), r_k a seeded normal draw of 0.018 UI rms, and A_sj the sinusoidal jitter in UIpp.

Each response is filtered once by H(s) = A0 (1 + s/ωz) / ((1 + s/ωp1)(1 + s/ωp2)), with both poles multiplied by 0.75 or 1.25 for the two pole settings. H is split into the lead-lag (ωp1/ωz) + (1 − ωp1/ωz)/(1 + s/ωp1) and the pole 1/(1 + s/ωp2), and each first-order section is discretised exactly for an input that is linear between samples. The filtered response g(τ) is extended until both poles have settled and cut where it stays within 10⁻⁴ of the victim's step from its final value g∞. The voltage at the CTLE output is then

v(t) = Σ_pairs [ g∞ (b_old − ½) + Σ_k (b_k − b_{k−1}) g(t − t_k) ]

where the inner sum runs over the edges within the response's length and b_old is the bit before them. The slope v′(t) is the same sum over the derivative of g.

## Slicers and calibration

Slicer i samples v at every rising edge of its phase plus decision_delay_s, and decides one when

v + n > offset_i + (trim_i − 32) · trim_lsb_v

where n is a seeded normal draw of slicer_noise_v_rms. A higher trim code therefore raises the threshold, as in the slicer. While cal is high the CTLE's inputs are tied to vtt, so v is zero and each slicer sees only its offset and its noise. Slicer k takes its trim from bits 6k+5 to 6k of the logic's trim output.

## Ring and demux

The ring's phase θ, counted in periods, advances at its frequency f. A range scales the whole DAC, offset included, so it moves every band and code by the same ratio, and the ring's target at range r is

f_target(r, band, code) = f_table(band, code) · f_probe(r) / f_probe(kept)

where f_probe is the range probe of ring_ranges.csv and kept its kept range. At the kept range the table is used as it stands. The frequency settles to the target with the time constant τ = ring_settle_s after every change of range, band or code:

f(t) = f_target + (f₀ − f_target) e^(−t/τ), θ(t) = θ₀ + f_target t + (f₀ − f_target) τ (1 − e^(−t/τ))

ring_settle_s comes from a code step from 512 to 576 on the real idac at band 8 of the kept range (see the model bench). It is the time constant of the first-order response that loses the same phase as the ring after that step, and the model prints the value that it used (ring_settle_ns). A range step is given the same time constant.

The ring's frequency noise comes from ring_noise.csv. A fractional deviation y(t), constant over steps of 0.5 ns, is drawn by an inverse FFT over a power of two of steps that holds the run (a lock run and its time-out, or a rate run). Each bin carries the table's power integrated over its width, with log-log interpolation between rows and the end rows held flat beyond them, so a flat density S gives var(y) = S / (2 · 0.5 ns). The phase then gains f_target ∫ y dt, and the next phase edge is found with the noise included. The draw is seeded from the run's noise seed. The unit tests hold a flat density to its variance within 3 % (a factor of 2 fails), a two-level density to its levels (swapped levels fail), the interpolation at known points, a constant y to a frequency of exactly (1 + y) f with the next edge found where the phase says, and a garbled, unsorted or missing ring_noise.csv to an error. The lock runs and the rate runs carry the noise. The dither and the lane's start state are taken with it switched off after 10 µs more of track, because the lane is a noiseless transistor run whose hold limit uses that dither, and the integral needs that long to leave the noise's slow frequency offset.

Phase k (0 to 7) rises when θ passes an integer plus k/8. Data slicers 0 to 3 are clocked by ph0, ph2, ph4 and ph6 and edge slicers 4 to 7 by ph1, ph3, ph5 and ph7, so the eight samples of one ring period are four bits and the crossings after them. The next phase edge is found by Newton's method on θ(t), and the model steps from one event to the next (a phase edge, an edge of clk_ref, or a scheduled change of clk250, clk125 or the demux outputs), sets the logic's inputs and evaluates it.

| Event | Model |
|---|---|
| ring enable low | the ring stops, and restarts from rest when enabled again |
| enable raised with the kick low | the ring stays latched (stopped) until the next enable restart |
| rstn low | clk250 and clk125 low at once, pending clock edges dropped |
| ph6 with rstn high | clk250 toggles 50 ps later, the first time high |
| clk250 rising | clk125 toggles 400 ps later |
| clk250 falling | 150 ps later dq and eq take the last two complete ring periods, dq0 to dq3 (eq0 to eq3) from the older one, bit 0 earliest |
| clk_ref | 125 MHz exact, first rising edge at 4 ns, register writes held from one falling edge to the next |

por_n falls at time 0 and rises at 100 ns. Because a zero-initialised reset tree sees no falling edge at time 0, the latching rule applies only once por_n is released. The option that the ring does not start latches it from power-up until the first enable restart.

## Logic interface

The model drives clk_ref, por_n, clk250, clk125, dq, eq, kick_gain (2), the preset inputs (preset_range among them) and the register port. It applies code, band, dac_range, ring_en, kick, cal, rstn and trim, and reads locked, step, rail, cal_fail, prbs_sync, prbs_errors, loop_integral and loop_sigma. A bring-up run leaves every preset input at zero. A start band other than the reset band 8 is written to the control register (address 0x1f) with its restart bit, so the bring-up starts again from the start step with that band.

## Range kept and lock time

The logic searches the range at band 8 and mid-scale code before the band and the code (binary from range 4, a probe that counts slow keeps its bit, then the nearer neighbour), and the model's ring follows every range it writes. The ring table describes one range only, so every bring-up that locks must keep the table's range. When one keeps another, the model prints its lock runs, reports the first such run and the two ranges on stderr and stops with exit status 3, before the rate runs and without a start file, because the lane would start on a ring that the table was not measured at.

lock_time_us counts from the entry into the band step, so it includes the range search. On the hand-made inputs (`make -C model run`, +300 ppm from the reset band) the steps took:

| Step | Time | Counts |
|---|---|---|
| band: range search, then band search | 16.31 µs | range probes and their nearer neighbour, four band probes and up to two neighbours, 256 reference cycles each |
| frequency | 47.96 µs | six coarse counts of 256 and four fine counts of 1024 reference cycles |
| phase | 9.35 µs | vote windows until lock |
| total | 73.62 µs | against 66.62 µs before the range search, within the 100 µs limit |

The range search adds 7.0 µs on these inputs, where the search probes ranges 4, 2 and 3 and keeps range 4. On the blocks measured at each corner the model bench gives the lock time and the range kept (see its page).

## Error estimate and timing margin

A rate run starts from the lane's start state through the preset port with the ring at its code's frequency, adds 0.3 UIpp of sinusoidal jitter at 500 kHz at +300 ppm, lets the loop settle for 4 µs and records every data sample of the next 8 µs (16 005 bits, four periods of the jitter). Each sample is given the bit whose eye centre lies nearest to it, through the eye centre of the deterministic eye below.

The estimate works on the deterministic waveform v(t), which carries the duty-cycle distortion, the sinusoidal jitter and both aggressors but no random jitter. For a bit sampled at t_s by slicer i, the crossings of that slicer's own threshold θ_i on either side of t_s are found by stepping out from t_s by 1/16 UI up to 1 UI and refining the step that crosses by regula falsi to 0.02 ps. The bit's error probability is then

P = min(1, Q(d_L / σ_L) + Q(d_R / σ_R) + Q(m / σ_n)), d_L = t_s − t_L, d_R = t_R − t_s, σ_L,R² = σ_t² + (σ_n / S_L,R)², m = ±(v(t_s) − θ_i)

where t_L and t_R are the crossings, S_L and S_R the waveform's slopes there, σ_n the slicer noise and σ_t the timing jitter. The two timing terms are the early and late tails of one jitter and are disjoint, so they add. Near a crossing the slicer noise acts through that crossing's slope, so it joins the jitter there in quadrature. The noise at the instant itself is added as a third term, so that a flat top of little height cannot pass on its width alone. This counts the noise near an edge at most twice, which makes the sum an upper bound within a factor of 3 of its largest term. A bit that is already wrong at its instant counts as an error (P = 1). The slope at the sampling instant is not used: on a flat top it is zero, and projecting the jitter through it read the worst bit at typ (326 mV at 1.14 mV/ps, the model on the blocks of CI of commit 8b14701) as 0.57 UI from a crossing that lies 0.357 UI away.

The estimate assumes the following on top of the waveform. Each is printed with the rates.

| Assumption | Value | Printed as | Reason |
|---|---|---|---|
| transmitter random jitter | 0.018 UI rms | estimate_rj_ui_rms | the specification's figure |
| ring jitter σ_w | the loop's wander under the ring noise, worst over the rate runs | estimate_ring_jitter_ui_rms | each rate run is made twice with the same seeds, with and without the ring noise; σ_w is the rms difference of data slicers' sampling phases over the bits that both runs sampled, its mean included |
| σ_t | per run | estimate_jitter_ui_rms (worst) | root-sum-square of the two above |
| phase spacing error | 16.1 ps | estimate_spacing_error_ps | the worst of the extracted ring's mismatch runs (row ring_phase_spacing: 16.1 ps in CI of commit 8b14701, 15.0 ps in CI of commit 366014e) |
| trim residual | 12 mV on every slicer | estimate_residual_mv | the slicer_offset row's limit on the residual after trim; the mismatch run's worst is 5.14 mV (typ, CI of commit 366014e) with one sample that gives no figure |
| slicer noise σ_n | slicer_noise_v_rms of the inputs | estimate_noise_mv_rms | the CTLE's simulated output noise and a stated 1.0 mV for the slicer (see the model bench) |

The estimate is made on the instants of the run without the ring noise, and the ring's wander enters through σ_t as a Gaussian, so that its tail reaches 1e-12, which 16 000 samples of the noisy run would not. The wander is that of the whole loop (its latency, kick and integral path, the sinusoidal jitter) under the clock path's noise, and it includes some reshuffling of the loop's own limit cycle between the two runs. The spacing error moves every bit's instant toward its nearer crossing, so that distance shrinks by 16.1 ps, the other grows by as much, and m is read at the moved instant. The model's slicers carry the offset of one slicer without mismatch, which its calibration trims away, so each slicer is given its own residual after trim. Its sign is fixed but unknown, so the rates of each slicer's bits are summed with its threshold raised and lowered by 12 mV, and each slicer keeps the larger sum. The rate is the mean over all bits, which is the worst of every combination of signs over the four data slicers. Q is taken in logarithms past 20σ, so a rate far below 10⁻³⁰⁰ still counts. The rate is the worst over four seeded aggressor phases, and is printed as log10.

The timing margin shifts every recorded sampling instant by the same offset, early and late, while the crossings stay where they are, in steps of 0.02 UI and then by regula falsi on the log of the rate to 10⁻⁵ UI, until the estimated rate reaches 10⁻¹⁵. The margin is the smaller of the two shifts at nominal poles, worst over the aggressor phases. The sampling instants are the loop's own, so its dither and its tracking of the sinusoidal jitter are included. The rates on the grid of 0.02 UI are written to `bathtub.csv` in the output folder (`aggressor_seed,shift_ui,log10_ber`, nominal poles), from −0.5 to +0.5 UI, each side ending at the first shift whose rate reaches 10⁻¹.

The unit tests (`make -C model test`) run the estimate on trapezoid bits with straight edges, whose crossings and slopes are known by hand. Each known answer is held to 0.07 in the natural log of the rate, a tenth of a factor of 2. The tests of unequal edges, threshold and shift also check that their answer lies more than a factor of 2 from the answer of the fault they aim at, and the flat top that its answer is not the vanishing rate that its zero slope would give.

| Test | Trapezoid | Fault it catches |
|---|---|---|
| flat top | ±326 mV, each crossing 0.357 UI from the instant on the top, with and without noise; a ±5 mV top decided by the noise at the instant | the slope at the instant standing in for the distance |
| unequal edges | 60 ps and 240 ps edges in both orders, instant 80 ps from the first crossing, 10 mV noise, 10 ps spacing error | crossings swapped between the sides, the spacing error moved away from the nearer crossing |
| 10 mV threshold | a one and a zero on 200 ps edges | a crossing taken at 0 V |
| shifted instant | the instant 40 ps early and late, and the bathtub margin of one bit against its half width less the spacing error and 7.94 σ_t | a bathtub shift that moves nothing |
| residual per slicer | a one on slicer 0 and a zero on slicer 1 with a 20 mV residual, in both orders | one sign of residual for every slicer |

## Eye at the CTLE output

The eye is measured as `tools/eye.py` measures the transistor eye: the deterministic waveform (duty-cycle distortion, aggressors, no random jitter, no frequency offset) is folded at 64 phases a unit interval over 254 bits from the 32nd, the latency and centre are searched from the bits sent, and the width is the contiguous run of phases at which every one lies above and every zero below 0 V. The width is the worst over the four aggressor phases. The latency and centre also give the eye centre that the rate runs and phase_ui use.

## Figures

| Figure | Definition |
|---|---|
| lock_time_us | worst over start bands 0 to 15 at +300 and −300 ppm, from the logic's entry into the band step to locked, 1000 for a run that does not lock within 100 µs of that entry or ends in the error step |
| log10_ber_poles_low, log10_ber_poles_high | estimated rate, poles × 0.75 and × 1.25 |
| log10_ber_nominal | the same at nominal poles |
| margin_ui_1e15 | timing margin at 10⁻¹⁵, nominal poles |
| eye_width_ui, eye_height_mv | eye at the CTLE output, nominal poles |
| eye_width_rj_ui | the same eye with the seeded 0.018 UI rms random jitter on every edge, for a transistor lane whose transmitter carries it |
| dither_ui_pp | peak-to-peak phase of data slicer 0 over 10 µs of track after lock, +300 ppm, no sinusoidal jitter |
| ring_settle_ns | the ring's settling time constant after a code step that the model used |
| table_range, range_kept | the range at which the ring table was measured, and the range kept by the search in the run that gives the start state |
| rate_bits_per_run | data samples in each rate estimate |
| estimate_noise_mv_rms, estimate_rj_ui_rms, estimate_ring_jitter_ui_rms, estimate_jitter_ui_rms | the slicer noise, the transmitter's jitter, the loop's worst wander under the ring noise and σ_t that the estimates assume |
| noisy_runs_unlocked | rate runs with the ring noise whose locked output dropped in the measure window |
| ring_fm_noise_hz_1mhz | ring_noise.csv at 1 MHz times the table at band 8 and code 512, as a check of what the model read |
| estimate_spacing_error_ps, estimate_residual_mv | the phase spacing error and the trim residual that the estimates assume |
| cpu_s | CPU time of the whole run |

The model writes `bathtub.csv` (see above) beside the start file. The start file `lane_start.txt` comes from the bring-up at +300 ppm from the reset band at nominal poles, at the end of the 10 µs dither window. It holds range, band, code, integral_q8 (loop_integral), sigma (loop_sigma), kick_gain, trim0 to trim7, locked, phase_ui (data slicer 0's last sample against the eye centre, positive late), corner and ring_f_hz (the ring's frequency at that instant). Without a bring-up that locks at +300 ppm, no start file and no bathtub are written, the rates print as 0 and the margin as 0, and the model exits with status 1.

## Logic bench

`logic_bench` closes the loop of the logic around the model on one corner's inputs and prints each case's verdict with its CPU time, `cases`, `failures` and `cpu_s`. Each case is a model run with the options shown. The bench judges the logic, so `make -C model bench` runs it on the hand-made inputs. The signoff bench `logic` (`python3 benches/logic_bench.py`) runs `build/model/logic_bench` on the same inputs after the logic's reset test. It never builds the model and fails when the binary is missing or older than a source of `rtl/` or `model/`, or when either part crashes or leaves a result line out. Only the hand-made inputs are written when one of their files is missing (`make -s -C model cases`). The signoff bench also fails when the log lacks one of the two range cases or the two drift cases toward a rail, so that a binary built before them cannot pass.

| Case | Run | Pass |
|---|---|---|
| lock_plus_300_ppm, lock_minus_300_ppm | bring-up at ±300 ppm | lock within 100 µs of the band step, no cal_fail (the range kept is printed) |
| search_6_above_threshold, search_6_below_threshold | ring table scaled so that the reference frequency lies 6 codes above (below) the 16-code boundary of the coarse search nearest it in band 7, far end at +300 (−300) ppm | lock, and the integral within 4 codes of the far end's code |
| calibration_cannot_succeed | slicer 2's offset at four times the trim's reach (128 trim steps) | cal_fail and the CAL_FAIL register read 0x04 |
| ring_does_not_start | ring latched at power-up | an enable restart, then lock |
| payload_after_lock | 20 µs of PRBS7 from 2 µs after lock at +300 ppm | no lock drop, track step, checker in sync with no new errors |
| jitter_keeps_lock | as above with 0.3 UIpp at 500 kHz | as above |
| drift_to_rail | preset at band 7, code 1015, far end 1500 ppm above the band's top code | rail raised and the sequencer back in a search |
| start_at_code_446 to 449, start_at_code_511 | preset in track at that code, far end on that code's frequency | phase within 0.25 UIpp over 16 µs, no lock drop, checker in sync with no errors |
| search_loads_while_running | bring-up at 0 ppm | at least six codes reach the ring during the frequency step, ring never stopped |
| slipping_start_1100_ppm, slipping_start_-1100_ppm | bring-up with the far end 1100 ppm off, the phase loop's pull-in budget | the integral moves by at most 3 codes in the 20 µs after lock |
| load_codes_300_700 | bring-up at +300 ppm, 1 µs after lock code 300 written to LOAD_CODE (0x1e), 2 µs later code 700, each watched every 2 ns for 2 µs | the integral at the code within 12 clk125 cycles of the write, the code within 4 of it from then on, the ring's frequency between those of the code ± 4 at the end, the register reading the code, and rstn never low, the ring never stopped and the PRBS error count never cleared |
| far_end_plus_3000_ppm_never_locks, far_end_minus_3000_ppm_never_locks | bring-up with the far end 3000 ppm off, run to 200 µs after the band step (twice the lock limit) | lock never declared |
| range_highest_table_x0.45 | ring table and its probes scaled by 0.45 (band 8 at code 512 at 235 MHz on range 4), bring-up at +300 ppm | range 7 kept, lock within 100 µs |
| range_lowest_table_x2.20 | scaled by 2.2 (1150 MHz on range 4) | range 0 kept, lock within 100 µs |
| drift_342_to_rail_0, drift_682_to_rail_1023 | table respread to the slow corner's LSB, preset locked in band 7 at code 342 (682) with the far end on that code's frequency, then the ring's frequency at every setting raised (lowered) linearly by the temperature spread over 200 µs and held for 20 µs, so that the loop walks toward its nearer rail | lock never dropped, the sequencer never out of the phase and track steps (no re-band), rail never raised, band and range unchanged, the integral within 4 codes of the code that puts the drifted ring on the far end |
| drift_342_away_from_rail, drift_682_away_from_rail | the same with the drift the other way | the same |

The drift cases stand for a link that locks at one end of the temperature range and drifts to the other. The DAC spans ±10.8% of frequency at slow, so its LSB there is 211 ppm against 293 ppm on the hand-made table, and the cases respread every band's codes about code 512 to that span. The spread is the named constant temperature_spread in `model/logic_bench.cpp`, 6%, which is the limit of the row ring_drift_temp. The drift is the ratio 1.06 or 1/1.06, so the loop must move its code by about 260 to 295 codes within 200 µs (1.3 to 1.5 codes a µs, against the integral path's 1.95 codes a µs at one vote an update). Started at code 342, a drift that speeds the ring ends near code 84, and started at 682, a drift that slows it ends near code 976, so neither reaches a rail. A measured spread above 6% would need the constant raised.

Every case reads the rail flag, like the lock flag, from 1 µs on, because the Verilated logic's zero-initialised integral reads as a rail until its reset (note "Model: a rail read before the reset").

## Results on the hand-made inputs

These figures come from `make -C model run` and `make -C model bench` on the hand-made inputs of the typical corner. The logic bench's figures are those of the rtl of commit f7a91ae (the range search), and the model's are those of commit 87df82f, whose hand-made ring noise (125.5 Hz/√Hz at 1 MHz) stands for the clock path before its filter, so its rates show that fault. They are model figures on made-up blocks, not a result of the slice.

| Figure | Value |
|---|---|
| lock_time_us | 81.82, every one of the 32 runs locked with range 4 kept |
| log10_ber_poles_low | −3.36 |
| log10_ber_poles_high | −3.16 |
| log10_ber_nominal | −3.34 |
| margin_ui_1e15 | 0.000 |
| estimate_ring_jitter_ui_rms | 0.136 |
| eye_width_ui | 0.8125 (680 mV), 0.781 with random jitter |
| dither_ui_pp | 0.080 |
| cpu_s | 24.8 for the model on a loaded machine, 11.1 for the logic bench |

The logic bench passes all 26 cases. The range search walks 4, 2, 3 and keeps 4 on the table as it stands, 4, 6, 7 on the table scaled by 0.45 (band 11 kept, lock in 73.97 µs) and 4, 2, 1, 0 on the table scaled by 2.2 (band 7 kept, lock in 77.38 µs). In the drift cases the integral ends at codes 83, 976, 615 and 404 against 84, 976, 616 and 404 for the drifted ring, with lock held, no step out of track and no rail. A written code reaches the loop filter 6.8 updates after the write of 300 and 7.8 after that of 700, and the ring then runs at 464.63 and 523.45 MHz against 464.39 and 523.08 MHz in the table, with the sequencer back in the phase step. With the far end 3000 ppm above or below the reference, lock is never declared, and the phase step times out into the error step. `signoff sim signoff/gauro.toml logic -j 1` read reset_unknowns 0, failures 0 of 26 cases and 12.7 CPU s for both parts, and `make -C model bench` spent 0.01 to 1.19 CPU s a case.

## Not modelled

The ring's frequency noise is that of its clock path alone: the starving devices' own noise inside the ring and supply noise are not in ring_noise.csv. The spread between the eight phases is not simulated in the loop, and enters the error estimate only as the stated spacing error above. A range step on the real idac is followed by its reference filter's bypass, which the model takes as instant (the idac_settle bench holds what a probe counts after the step and the error after the bypass). The CTLE's settling when cal changes and supply noise are not modelled. The demux's delays are fixed stand-ins, so the latency from a sample to the logic's word is that of the transistor demux only to within a fraction of a clk250 cycle.
