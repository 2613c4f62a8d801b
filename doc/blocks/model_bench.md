# Model bench

The model bench measures every block figure that the link model reads, at one corner and on the netlists that signoff supplies, writes the model's input folder from those runs, and runs the model on it. `benches/link_bench.py` serves two command benches. As `model` it prints the model's figures with the block figures behind them. As `lane` it does the same and then runs the transistor lane (`benches/lane_run.py`) from the start file that the model wrote, and prints the lane's figures with the model's under a `model_` prefix. The two benches share no results, so the lane bench measures the blocks and runs the model again. No run folder holds a `.spiceinit`, so every ngspice run reads signoff's start-up file, and every run goes through `tools/spice_run.py`.

## Runs

The block runs come first, then the ring's own functions, then the model. Any run that fails, any file that is missing or garbled and any figure that cannot be measured stops the bench with a message and exit status 1. A model that never locks still prints its figures, so its rows fail on them, but it writes no start file and the lane bench stops there.

| Run | Circuit | Analysis | Gives |
|---|---|---|---|
| ctle_small_signal | bench source of 50 Ω a side at the pads, rx_term, ctle and bias, eight slicers with their clocks held low as the ctle's load | ac, 1 MHz to 20 GHz, and noise at the ctle output | ctle_a0, ctle_fz_hz, ctle_fp1_hz, ctle_fp2_hz, the ctle's output noise |
| responses | bench transmitter of 50 Ω a side on all three pairs, the package trace with both aggressor pairs ended in 50 Ω, and the same front end | three ac sweeps from 0 to 20 GHz in 50 MHz steps, one pair driven at a time | responses.csv |
| slicer_search | bench source at the pads, the same front end, slicer 0 clocked at 500 MHz through sg13g2_buf_4, the other seven held low | transient with binary searches in the ngspice control loop | slicers.csv, trim_lsb_v, decision_delay_s |
| ring table | the ring's table function, `build_table` in `tools/ring_table.py` (see the ring page) | idac DC sweep and ring transients | ring_table.csv |
| code step | the ring's `ring_settle_s` in the same module | ring transient | ring_settle_s |
| model | `build/model/gauro_model` on the input folder, built by `make -C model` | | the model's figures and `lane_start.txt` |

The front end of every run has the lane's estimated wire loads: 30 fF on each ctle output, 20 fF on each phase line, 15 fF on each slicer output and 30 fF on each control line, with the slicer outputs loaded by kit inverters. Control bits reach the blocks through kit cells.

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
| ring_settle_ns, ring_f_mid_mhz, ring_f_min_mhz, ring_f_max_mhz | the code step's time constant and the table at band 8 code 512 and at its ends |
| response_swing_mv, response_crosstalk_mv | the victim's settled swing and the larger crosstalk peak at the ctle input |
| cpu_NAME_s | CPU time of each run |
| cpu_s | CPU time of the whole bench, ngspice and the model included |

Block figures and the model's rows from `signoff sim signoff/gauro.toml model --corner CORNER` (schematic, model):

| Figure | typ | slow | fast |
|---|---|---|---|
| ctle_a0 | 0.986 | 0.909 | 1.044 |
| ctle_fz_mhz | 231 | 194 | 283 |
| ctle_fp1_mhz, ctle_fp2_mhz | 1018, 1019 | 825, 825 | 1280, 1290 |
| ctle_fit_error_db | 0.34 | 0.29 | 0.37 |
| ctle_noise_mv_rms | 0.82 | 0.85 | 0.75 |
| slicer_offset_mv | −0.71 | −0.41 | −0.83 |
| trim_lsb_mv | 1.85 | 1.58 | 2.21 |
| decision_delay_ps | 199 | 285 | 156 |
| ring_settle_ns | 1.71 | 2.03 | 1.58 |
| response_swing_mv | 688 | 722 | 653 |
| response_crosstalk_mv | 19.6 | 20.5 | 18.8 |
| lock_time_us | 67.2 | 67.2 | 69.6 |
| log10_ber_poles_low | −159 | −4.2 | −214 |
| log10_ber_poles_high | −309 | −6.1 | −264 |
| margin_ui_1e15 | 0.228 | 0 | 0.246 |
| cpu_s | 364 | 490 | 399 |

The bench's own runs take 80 to 85 CPU s a corner and the model 24 to 45. The ring's table and code step take the rest, 239 CPU s at typ, 385 at slow and 272 at fast, so the whole bench is above its budget of 5 CPU minutes a corner at every corner.

The rows miss at slow in these runs. The ring table of the netlist in these runs falls by about 1000 ppm at every carry of the idac's 16-code segments (1600 ppm at typ), the fault that the idac's next-unit division removes. A run of the model by hand on the same slow inputs with the typical corner's table in their place gave −118 and −248 for the two error rates and a margin of 0.208 UI, and one with decision_delay_s set to 190 ps changed nothing, so the miss follows the table and not the front-end figures.
