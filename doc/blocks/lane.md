# Lane

The lane is the whole receiver slice on transistors: pads and termination, the CTLE, eight slicers, the ring with its idac and bias, the demux, and the logic in d_cosim behind its kit standard cells. The subcircuit `lane` in `lane/lane.sp` instantiates every block with estimated wire loads between them. It is included by the decks that the lane bench writes and is never listed as a cell, so the leaf blocks keep their own schematics (or, once drawn, their extracted netlists).

## Structure

| Port | Meaning |
|---|---|
| padp, padn | the line at the package pads |
| refclk | 125 MHz bench reference, into the logic's reference domain |
| por_n | power-on reset of the logic, low while the supply comes up |
| vdd, vss | 1.2 V supply and ground |

Slicers s0 to s3 are the data slicers, clocked by ph0, ph2, ph4 and ph6 and feeding d0 to d3 of the demux. Slicers s4 to s7 are the edge slicers, clocked by ph1, ph3, ph5 and ph7 and feeding e0 to e3. Each slicer's trim bits s<k>t0 to s<k>t5 come from the logic. The idac's iout feeds the ring's diode at iin, and the bias block feeds the CTLE tail (ictle) and the idac reference (iref).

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
| cal, kick, rstn, b0 to b3, c0 to c9, trims | logic drivers to the blocks, 200 µm | 30 fF each |

## Bench

The `lane` bench (`tools/lane_bench.py`) runs once for each corner with every leaf block as a cell. All its decks hold the whole lane with the bench transmitter and the package trace, so the ring always sees its real loads. The supply ramps from 0 to vdd in 1 ns with por_n low, which powers the ring up with its kick asserted. The logic reads its start state (band, code, integral at the code, no trim offset, loop enabled, no hold) and releases the kick and the demux reset about 26 ns later.

1. Pre-runs of the start-up, 45 ns each, give the settled ring frequency over the last 8 ns, the eye centre at the CTLE output, the phase of the data samplers against that centre, and the delay from a data phase to its slicer's decision. The first pre-run is at band 11 and code 448, below mid-scale, because the ring's frequency jumps by about 6% between codes 511 and 512 (see the note on the ring frequency measured outside the lane). A band whose mid-scale frequency is more than 5% from the far end's rate (a ring frequency of 500.15 MHz) is stepped. The code is then stepped by the slope between the nearest pre-runs on either side of the target (300 ppm a code until there are two), until a pre-run lands within three nominal LSBs (900 ppm) of the target, in at most four pre-runs. A band whose frequency jumps past the target between neighbouring codes is reported as a failure.
2. The transmitter's start delay is chosen so that the data phases of the whole lane sample at the eye centre, from the last pre-run's phase and the small frequency change between its code and the start code. The option `--start-offset-ui` starts the samplers that far from the centre (positive is late) to check that the loop pulls the phase back.
3. The whole lane sends 400 bits of PRBS7 at 2 GBd +300 ppm (seeded transmitter with 0.018 UI rms random jitter and 0.05 UIpp duty-cycle distortion, both aggressors active) with the loop closed through d_cosim.
4. The received bits are dq0 to dq7 at each rising edge of clk250, from the loop's hand-off (the logic's first valid word) on. They are aligned with the bits sent, 16 bits (the checker's seed word) are skipped, and every later bit sent is compared.

| Figure | Meaning |
|---|---|
| bit_errors, bits_checked | errors and bits compared, whole lane |
| energy_pj_per_bit | supply energy of every block over the compared bits, divided by the bit rate (parts as energy_<block>_pj_per_bit) |
| phase_error_start_ui, phase_error_end_ui | mean error of the data phases against the eye centres over the first and last eight data samples of the compared window, positive late |
| phase_dither_ui_pp | peak-to-peak phase error over the second half of the compared window |
| eye_width_ui, eye_height_mv | eye at the CTLE output over the compared bits |
| checker_errors, checker_words | the logic's own PRBS checker, from its trace, as a cross-check |
| cpu_s_per_bit | CPU time of the whole lane run per bit sent |
| start_band, start_code, ring_f_start_mhz, ring_lsb_ppm, ring_to_decision_ps, tx_delay_ps | the start state and the pre-run figures behind it |

The bench writes `training.csv` (phase error of every data sample) and `training_logic.txt` (the logic's trace) in its run folder. `tools/plot_training.py` draws them as the training trace.

The bench has been brought up at the typical corner only. At the slow and fast corners it fails at once with that reason, and the rows that need those corners stand in the pending list.

The option `--standin NAME` loads a behavioural stand-in from `lane/standins` in place of a block. It served only while the blocks were being built, and no configuration uses it.

## Results

One whole run at the typical corner, made by `signoff run signoff/gauro.toml` in CI (schematic, every block as transistors, the logic in d_cosim):

| Figure | Value |
|---|---|
| start band, code | 11, 447 (pre-run at code 448 gave 500.27 MHz) |
| ring-to-decision delay | 203 ps |
| bit_errors, bits_checked | 0 of 256 |
| checker_errors, checker_words | 0 over 15 words |
| energy_pj_per_bit | 2.54 (ctle 1.00, ring 0.71, demux 0.24, slicers 0.22, bias 0.15, idac 0.12, rx_term 0.10, logic's standard cells 0.01) |
| eye_width_ui, eye_height_mv at the CTLE output | 0.80 UI, 582 mV |
| phase_error_start_ui, phase_error_end_ui | −0.18, −0.45 |
| cpu_s_per_bit | 6.0 |

The bits are correct, but the loop does not hold the phase. The samplers drift early at about 1200 ppm for the whole run while the loop votes early on every word (see the note on the lane's phase drift and the training trace in `doc/plots/training_trace.png`).
