# Lane

The lane is the whole receiver slice on transistors: pads and termination, the CTLE, eight slicers, the ring with its idac and bias, the demux, and the logic in d_cosim behind its kit standard cells. The subcircuit `lane` in `lane/lane.sp` instantiates every block with estimated wire loads between them. It is included by the decks that the lane bench writes and is never listed as a cell, so the leaf blocks keep their own schematics (or, once drawn, their extracted netlists).

## Structure

| Port | Meaning |
|---|---|
| padp, padn | the line at the package pads |
| refclk | 125 MHz bench reference, into the logic's reference domain |
| por_n | power-on reset of the logic |
| vdd, vss | 1.2 V supply and ground |

Slicers s0 to s3 are the data slicers, clocked by ph0, ph2, ph4 and ph6 and feeding d0 to d3 of the demux. Slicers s4 to s7 are the edge slicers, clocked by ph1, ph3, ph5 and ph7 and feeding e0 to e3. Each slicer's trim bits s<k>t0 to s<k>t5 come from the logic. The idac's iout feeds the ring's diode at iin, the logic's ring_en drives the ring's enable, and the bias block feeds the CTLE tail (ictle) and the idac reference (iref).

Every block has its own supply net behind a 0 V sense source (vsense_term, vsense_ctle, vsense_bias, vsense_slicers, vsense_ring, vsense_idac, vsense_demux, vsense_logic), so the energy figure is the sum of the blocks and its parts can be read apart. The ring's current includes its phase buffers, and the logic's includes every standard cell of the control path (input receivers and output drivers).

## Wire loads

The loads are lumped capacitors to vss at the receiving net, estimated at about 0.2 fF/µm for the route lengths below. Routing inside a block (for example the pad-to-CTLE route in rx_term) belongs to that block.

| Net | Route | Load |
|---|---|---|
| outp, outn | CTLE output bus past the eight slicers, 150 µm | 30 fF each |
| vtt | rx_term to CTLE | 10 fF |
| ictle | bias to CTLE | 15 fF |
| iref | bias to idac | 30 fF |
| iout | idac to ring diode, 50 µm | 10 fF |
| ph0 to ph7 | ring buffers to a slicer and the demux, 100 µm | 20 fF each |
| d0 to d3, e0 to e3 | slicer outputs to the demux, 80 µm | 15 fF each |
| d0b to e3b | unused slicer outputs, stubs | 2 fF each |
| dq0 to dq7, eq0 to eq7 | demux to logic, 100 µm | 15 fF each |
| clk250, clk125 | demux to logic, 100 µm | 20 fF each |
| cal, kick, ring_en, rstn, b0 to b3, c0 to c9, trims | logic drivers to the blocks, 200 µm | 30 fF each |

## Bench

The lane stage (`benches/lane_run.py`, function `run_lane`) runs after the model at the same corner and starts from the model's start file, `lane_start.txt`. It makes no run of the lane to find its start state. The link bench calls it as the `lane` bench, and the script also runs on its own with a start file and the corner's header and netlist in the `SIGNOFF_*` variables.

The lane is started in the state that the model handed over. The logic loads the start file through its preset path, so band, code, trims, integral and lock state show at its outputs from reset on, and its kick and demux reset follow por_n. The ring must then run from t = 0 at the start band and code with every bias at its operating point, and at a known phase. It gets both from a snapshot of a short run of the free ring.

1. The snapshot run holds the ring, idac and bias at the start band and code, loaded by the eight slicers, the demux and the estimated wires as in the lane, with the front end and the bench transmitter on the package trace. It runs 24 ns from a running pattern on the ring's core nets with every bias at its operating point. The voltages of every net of the ring and the bias, of the idac's ports and of the control lines are taken at one instant 0.5 ns before its end, with the edges of the data phases relative to that instant. The run also gives the ring frequency over its last 8 ns, the eye centre at the CTLE output after the launch of a bit, and the delay from a slicer's clock edge to its effective sampling instant (the aperture). For the last one the snapshot's transmitter runs 2.5% fast, so that its transitions sweep a whole UI across the clock edges, and the aperture is the delay at which the eight slicers' decisions best agree with the sign of the CTLE output.
2. The transmitter's delay puts the data samplers 0.08 UI from the model's phase_ui in the first word that the loop votes on (about 17 ns), from the snapshot's edges, aperture and frequency and the eye centre. The samplers start early at typ and fast and late at slow, so the loop must pull the phase back in both directions.
3. The lane deck sets the snapshot's voltages as `.ic` on the same nets of the lane, with the supply at vdd from t = 0. The nets of the bias, the idac's ports and the control lines are set as well, because the logic's bridges read zero at the operating point and would otherwise start the idac at code 0. The idac's own nets are left to the operating point, which finds them as they were at the held code. por_n rises within 50 ps, and the logic closes its loop at about 21 ns. The lane sends PRBS7 at 2 GBd +300 ppm (seeded transmitter with 0.018 UI rms random jitter, 0.05 UIpp duty-cycle distortion and both aggressors) for 40 ns plus 300 UI (190 ns), which gives 22 loop updates from the hand-off on.
4. The received bits are dq0 to dq7 at each rising edge of clk250 from the hand-off (the logic's first trace row) on. They are aligned with the bits sent, the first 16 (the checker's seed word) are skipped, and every later bit is compared.

The stage fails, with its figures printed and a non-zero exit, when the mean phase error of the last eight loop updates is larger than half the loop's dither plus 0.02 UI, when the logic's first trace row differs from the start file, or when the logic changes a trim, which the lane holds static. It also fails when the run holds fewer than 20 updates, because a slow pull-in needs the first update and about eleven more to settle, and a slow drift as many to leave the limit, before the last eight are judged (see the note on the lane's run cost). The dither is the model's dither_ui_pp at the corner, or 0.066 UIpp (seven kicks of 0.0094 UI) when the model gives none. The phase error of an update is the mean error of the data samplers over the word before the logic's trace row, and the error of a sampler is its effective sampling instant (data phase edge at mid-rail plus the aperture) against the nearest eye centre at the CTLE output, positive late. The samplers' errors are unwrapped in time order before the words are averaged, so a loop that slips a UI reads as a drift of a UI. The aperture is found again from the lane's own slicer decisions after the hand-off, which sit near the transitions while the loop tracks, and the snapshot's serves only when they do not fix it.

| Figure | Meaning |
|---|---|
| bit_errors, bits_checked | errors and bits compared after the hand-off |
| phase_error_start_ui, phase_error_end_ui | phase error of the first update, and mean of the last eight |
| start_offset_ui | first update's error less the model's phase_ui |
| phase_dither_ui_pp | peak-to-peak update error over the second half of the run |
| dither_ui_pp, phase_limit_ui | dither used by the hold test and the limit it gives |
| eye_width_ui, eye_height_mv | eye at the CTLE output after the hand-off |
| eye_width_error_pct | model's eye width against the lane's, in percent of the lane's |
| energy_pj_per_bit | supply energy of every sensed block over the received words, divided by the bit rate (parts as energy_<block>_pj_per_bit) |
| checker_errors, checker_words | the logic's own PRBS checker, as a cross-check |
| handoff_ns | time of the logic's first trace row |
| ring_f_snapshot_hz, ring_f_snapshot_error_ppm | free ring at the start state, and its offset from the model's ring_f_hz |
| aperture_ps, eye_centre_ps, tx_delay_ps | snapshot figures behind the start phase |
| aperture_lane_ps | sampling instant found again from the lane's own slicer decisions, which the phase errors use |
| cpu_s, cpu_s_per_bit | CPU time of the stage (its ngspice runs and its own Python) and per bit compared |
| cpu_s_snapshot, cpu_s_lane, cpu_s_python | the snapshot run, the lane run and the stage's Python (transmitters, rawfiles, measurements) |
| cpu_s_per_ns | lane run per simulated ns, its start included |

The stage writes `training.csv` (error of every data sample), `updates.csv` (error, vote and code of every update) and `training_logic.txt` (the logic's trace) in its folder, and `tools/plot_training.py` draws them.

The logic's own power is not in the energy figure, because d_cosim draws no supply current. It stays pending until the flow reports it.

## Simulation cost

The lane simulates about 1700 devices, and nine tenths of its time goes into the device models. Its time step is bounded by the 25 ps maximum and by the truncation error, and at fast about 18% of the timepoints are rejected on the truncation error. The start (netlist, and an operating point that needs gmin stepping) costs about 40 s. With these settings the 190 ns lane run took 4.1 to 4.8, 4.0 and 5.5 to 6.0 CPU s a simulated ns at typ, slow and fast on a shared machine, whose load moves such figures by up to 20% (see the note on the lane's run cost):

| Setting | Reason |
|---|---|
| `set xtrtol=7` before `run` | d_cosim makes ngspice cut trtol to 1 at every analysis, and a deck's own option does not undo it |
| transmitter and aggressors as B sources `v = pwl(time, ...)` | a PWL source's every corner is a breakpoint |
| one kit buffer per level for the static trim lines | the logic's interface netlist is written from the start state, which removes 46 buffers |
| `.option klu` | about 5% faster with identical waveforms |
| reference clock and por_n as B sources `v = pwl(time, ...)` | a pulse source's corners are breakpoints, each followed by a string of short steps |
| no `.ic` on the idac's own nets | each `.ic` node costs every iteration of the operating point a scan of all circuit nodes |
| `rusage all` after `run` | ngspice's statistics in `lane.log` show where a run's time goes |
| print step 25 ps | the table of ring frequencies is made at the same step, and a longer maximum step moves the ring |

The lane was first closed with behavioural stand-ins, which are no longer in the project (note "Lane stand-ins and their swaps").

## Results

Runs of the lane stage of 40 ns plus 400 UI at each corner on the schematics of every block, with hand-written start files (band 11, locked, phase_ui 0, trims at 32), the committed idac and a ring without its enable, by `python3 benches/lane_run.py START` with the corner's header and netlist from signoff. The phase figures were measured from the runs' waveforms with the lane's own aperture. These runs were made while commit d405b63 was prepared, with a `lane_run.py` that no commit holds on a ring from before that commit, and neither their start files nor their run folders were kept, so no committed target makes these figures again.

| Figure | typ | slow | fast |
|---|---|---|---|
| start code | 445 | 502 | 499 |
| free ring, ppm from 500.15 MHz | −22 | +268 | +73 |
| aperture, snapshot and lane | 69, 62 ps | 71, 80 ps | 36, 44 ps |
| phase_error_start_ui (aim) | −0.103 (−0.08) | +0.146 (+0.08) | −0.072 (−0.08) |
| phase_error_end_ui (limit) | +0.006 (0.053) | −0.045 (0.053) | +0.008 (0.053) |
| phase_dither_ui_pp | 0.073 | 0.024 | 0.092 |
| bit_errors, bits_checked | 0, 387 | 0, 386 | 0, 387 |
| checker_errors, checker_words | 0, 25 | 0, 25 | 0, 25 |
| eye_width_ui, eye_height_mv | 0.78, 588 | 0.77, 580 | 0.83, 571 |
| energy_pj_per_bit | 2.54 | 2.07 | 3.11 |
| cpu_s (lane run per ns) | 1164 (4.4) | 1072 (4.0) | 1345 (5.0) |

The energy at typ divides as ctle 1.00, ring 0.71, demux 0.24, slicers 0.22, bias 0.15, idac 0.12, rx_term 0.10 and the logic's standard cells 0.01 pJ/bit, without the synthesised logic.

At typ and fast the loop pulled the phase in within eight updates and then cycled around the eye centre. At slow the start was 0.15 UI late, the loop overshot to 0.08 UI early after nine updates, and a kick of two LSB moves the ring only about 230 ppm past the far end there, so the phase came back at about 0.003 UI an update. The slow verdict is marginal: with the snapshot's aperture (71 ps) the same run reads −0.063 UI and fails.

Start codes sit well inside a run of 16 codes, because the committed idac falls at every carry and a code just above a carry makes the loop run away (see the note on the lane's phase drift). The figures change with the monotonic idac and the ring with its enable, and eye_width_error_pct needs the model's figures, so neither is in this table.

The whole lane bench at the typical corner (`signoff sim signoff/gauro.toml lane --corner typ` while commit d405b63 was prepared, the model's start file at band 14 and code 440, the ring with its enable, run folder not kept) failed its phase test with 0 errors in 387 bits. Its free ring ran 1380 ppm faster than the model's ring table, beyond what the kick can hold, and the samplers drifted from −0.049 to −0.234 UI (see the note on the ring table against the lane's ring). That run printed eye_width_error_pct 2.0 (0.797 UI against the model's 0.813 UI), energy_pj_per_bit 2.76 and cpu_s 1084 for the lane stage, 4.1 CPU s a ns for the lane run.

Runs of the present stage (40 ns plus 300 UI) alone at each corner, on the schematics of every block and the start files of the model bench at commit 8df9052, gave these figures. They were hand runs of `benches/lane_run.py` in a version between commits 8df9052 and fb121db that no commit holds, and their run folders were not kept, so no committed target makes them again. The lane failed its phase test at typ and slow, where its ring ran 1382 and 806 ppm above the start files' ring_f_hz, and held at fast.

| Figure | typ | slow | fast |
|---|---|---|---|
| start band, code | 14, 440 | 14, 429 | 15, 461 |
| ring_f_snapshot_error_ppm | +1382 | +806 | +905 |
| phase_error_start_ui (aim) | −0.048 (−0.054) | +0.096 (+0.056) | −0.129 (−0.132) |
| phase_error_end_ui (limit) | −0.173 (0.091) | −0.205 (0.060) | −0.081 (0.109) |
| loop_updates | 22 | 22 | 22 |
| bit_errors, bits_checked | 0, 287 | 0, 286 | 0, 287 |
| checker_errors, checker_words | 0, 19 | 0, 19 | 0, 19 |
| eye_width_ui, eye_height_mv | 0.797, 574 | 0.766, 585 | 0.828, 570 |
| eye_width_error_pct | 2.0 | 0.0 | 3.8 |
| energy_pj_per_bit | 2.76 | 2.26 | 3.35 |
| cpu_s (snapshot, lane run, Python) | 885 (107, 776, 2) | 845 (75, 768, 2) | 1170 (124, 1043, 3) |
| cpu_s_per_ns | 4.08 | 4.04 | 5.49 |

The final version, which leaves the idac's own nets to the operating point, gave the same figures within 0.001 UI at typ and fast in hand runs of the same kind (not kept) and took 1014 and 1284 CPU s for the stage. A start 3 LSB above the model's code at typ failed the same stage with a drift of 0.027 UI an update and a slip of a whole UI (see the note on the drift check of the hold test).

