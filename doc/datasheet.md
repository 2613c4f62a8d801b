# Gauro datasheet

Gauro receives 2 GBd NRZ over an organic package trace and recovers its own clock. The line is terminated in 50 Ω per side and equalised by one source-degenerated CTLE stage. Eight StrongARM slicers sample the CTLE output at the eight phases of a 500 MHz pseudo-differential ring, four for data and four for edges, and a demux retimes them into sixteen bits at 250 MHz. The loop logic builds 16-bit data and edge words at 125 MHz, votes early or late on every transition and steers the ring through a 10-bit current DAC. The ring's bands switch capacitance at an unchanged mid-scale current, so one DAC step is the same fraction of the frequency in every band.

## Operating conditions

| Quantity | Value |
|---|---|
| process | SG13G2, thin-oxide devices, kit resistors, MIM capacitors and ESD diodes |
| supply | 1.14 to 1.26 V (1.2 V typical) |
| temperature | −40 to 105 °C |
| rate | 2 GBd NRZ (2.4 GBd as a stretch aim) |
| reference | 125 MHz |
| far end | 800 mVppd into 100 Ω, 50 Ω a side, common mode 0.80 V, 60 ps edges |
| channel | the bench package trace, 6.15 dB at 1 GHz with two aggressor pairs |

The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 105 °C, resistors and capacitors wcs) and fast (ff, 1.26 V, −40 °C, bcs).

## Ports of the slice

| Port | Direction | Function |
|---|---|---|
| padp, padn | in | line at the package pads |
| refclk | in | 125 MHz reference into the logic's reference domain |
| por_n | in | power-on reset of the logic (low = reset). The reset range is the range of the search's first count, so no range change bypasses the idac's reference filter (10 µs) before that count: a release soon after the supply settles can leave the range search on a neighbour of the nearest range. No bench of the project starts from a supply ramp, so the wait after the supply that avoids it is not named (pending list, idac_filter_power_up) |
| vdd, vss | supply | 1.2 V and ground |

The data and edge words, the PRBS checker's status and the loop state are registers of rx_logic (see the logic page). The block ports and the lane's wire loads are on the block pages and the lane page.

## Blocks

| Block | File | Content | Power at typical | Page |
|---|---|---|---|---|
| rx_term | `cells/rx_term.sp` | pads with 200 fF MIM plates, ESD diodes, 50 Ω rppd to vtt, vtt divider | 0.20 mW | `doc/blocks/rx_term.md` |
| ctle | `cells/ctle.sp` | input switches, degenerated NMOS pair, rppd loads, RC degeneration | 1.99 mW | `doc/blocks/ctle.md` |
| slicer | `cells/slicer.sp` | StrongARM, output latch, 6-bit capacitive trim | 0.06 mW each | `doc/blocks/slicer.md` |
| ring | `cells/ring.sp`, drawn by `layout/ring.py` | four-stage starved ring, kick, enable, 4-bit band capacitors with equalisers, eight phase buffers; 100.7 × 99.8 µm | 2.25 mW with idac (extracted ring) | `doc/blocks/ring.md` |
| idac | `cells/idac.sp` | 10-bit PMOS DAC on an offset, next-unit division at three levels, every unit cascoded, 3-bit range trim of its reference diode (about 1.25 a step), the copies behind a 16 kHz low-pass (0.5 MΩ, 20 pF) that a range change detector bypasses for 1.4 to 3.5 µs, decoders of kit cells | 0.30 mW | `doc/blocks/idac.md` |
| demux | `cells/demux.sp` | retiming, 1:2, ÷2 and ÷4 dividers, dummy loads | 0.48 mW | `doc/blocks/demux.md` |
| bias | `cells/bias.sp` | idac reference as a cascoded sum of a VGS/R current and a small constant-gm current, rppd-referenced current for the ctle | 0.26 mW | `doc/blocks/bias.md` |
| rx_logic | `rtl/` | sequencer with time-outs, calibration, range, band and code searches on one count-and-compare engine, bang-bang loop with delta-sigma, lock monitor, PRBS7 and PRBS15, register block | not yet reported | `doc/blocks/logic.md` |

The block powers come from each block's own bench at the typical corner, named on its page. The ring's is from the ring bench on the extracted ring in the CI run of commit 15ba1dc, before the range trim.

## Results

The ring is drawn and every bench simulates its extracted netlist, with the other blocks from their schematics. Every figure below comes from the CI run of commit d921253 (`signoff run signoff/ring.toml` and `signoff run signoff/gauro.toml`), from the channel model, or from the link model on block simulations at the same corner, as the source column says. A row not met stands in `signoff/pending` with its reason. The crossings of the specified ranges are in "Crossed corners" (`doc/crossed.md`, `make crossed` on commit d921253).

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| channel_loss | 6.0 to 6.3 dB | 6.15 dB | | | channel model |
| channel_fext | −32 to −28 dB | −30.0 dB each pair | | | channel model |
| channel_pulse | at most 5% | 0.004% | | | channel model |
| ctle_eye_width | at least 0.40 UI at slow | | 0.805 UI (worst aggressor phases; 0.781 UI with PRBS15) | | schematic |
| ctle_eye_height | at least 90 mV at slow | | 594 mV (547 mV with PRBS15) | | schematic |
| ring_band_coverage | 100% | 100% (range 4, 359.9 to 687.9 MHz) | 100% (range 5, 386.7 to 720.8 MHz) | 100% (range 4, 381.4 to 717.1 MHz) | extracted ring, schematic loads |
| ring_band_coverage, ring's configuration | 100% at five corners | 100% | 100% | 100% | extracted ring; also 100% at slow_cold (range 5) and fast_hot (range 4) |
| ring_600 (stretch) | at least 600 MHz at typ | 687.9 MHz, printed as met (stretch) by the ring's configuration and as met on the schematic (stretch) by the slice's | | | extracted ring, schematic loads |
| ring_drift_temp (project) | at most 6% at typ | 2.97% | | | extracted ring |
| ring_supply (project) | at most 200 ppm/mV at typ | 115 ppm/mV | | | extracted ring |
| slicer_offset | at most 12 mV, 16 samples | 5.28 mV (worst, sample 6) | 2.98 mV | 2.93 mV | schematic, mismatch |
| ring_phase_spacing (project) | at most 10 ps, 5 samples | 14.8 ps, not met | | | extracted ring, mismatch |
| idac_dnl_min, idac_dnl_max (project) | −0.5 to +1 LSB, 6 samples, every range judged | met | worst −0.45 LSB and +0.21 LSB | met | schematic, mismatch |
| demux_bit_errors (project) | no error | 0 in 192 bits | 0 in 176 bits | 0 in 192 bits | schematic |
| idac_range_settle (project) | at most 0.5% | 0.16% | 0.17% | 0.34% | schematic |
| idac_range_residual (project) | at most 0.25% | 0.003% (0.21% low and falling when the run ends) | 0.032% (0.13%) | 0.081% (0.19%) | schematic |
| ring_phase_noise (project) | at most −87 dBc/Hz at 1 MHz | −89.6 dBc/Hz | −91.3 dBc/Hz | −88.4 dBc/Hz | schematic bias and idac, extracted ring's input stack |
| lock_time | at most 100 µs | 78.4 µs | 79.2 µs | 84.0 µs (worst) | model |
| ber_poles_low (log10), estimate | below −12 | −15.9 (worst) | −17.2 | −16.1 | model |
| ber_poles_high (log10), estimate | below −12 | −16.7 | −20.6 | −17.2 | model |
| margin_1e15 (stretch) | at least 0.10 UI | 0.010 UI, not met | 0.026 UI, not met | 0.020 UI, not met | model |
| prbs7_errors, prbs7_bits | 0 errors over at least 120 bits after lock | 0 in 287, phase held | 0 in 286, phase held | 0 in 287, phase held | extracted ring |
| energy | at most 10 pJ/bit at typ | 2.81 pJ/bit, logic not counted | 2.39 | 3.45 | extracted ring |
| model_agreement | at most 20% | 2.0% | 0.003% | 3.8% | model and transistors |
| logic_bench | no failure | 0 of 27 cases | | | logic around the model |
| logic_reset | no unknown output | 0 | | | Icarus |
| flow rows | | no flow yet | | | |

The model's error rates are estimates over 16 000 bits a setting. Each bit's probability is Q of the time distance from its sampling instant to its crossings of that slicer's own threshold, over the root-sum-square of the transmitter's 0.018 UI rms and the ring's jitter, together with the voltage margin over 1.25 to 1.32 mV rms of noise at the slicer input (the CTLE's simulated output noise and a stated 1.0 mV for the slicer). The ring's jitter is the wander of the loop's sampling instants under the ring's frequency noise that the clock path noise bench measures (FM noise of 47.0, 38.5 and 53.8 Hz/√Hz at 1 MHz at typ, slow and fast), 0.042, 0.036 and 0.044 UI rms (estimate_ring_jitter_ui_rms), taken as the difference between rate runs with and without that noise. The bench covers the bias block, the idac and the ring's input stack; the noise of the ring's own stage devices is not in it. Every data instant is moved 16.1 ps toward its nearer crossing (the worst phase spacing error of the extracted ring's mismatch run) and every slicer carries a 12 mV residual in its worse direction. They also assume 0.3 UIpp of sinusoidal jitter at 500 kHz, +300 ppm and the worst of four aggressor phases. The bathtub that margin_1e15 reads is written beside each model run. The model's settling after a code step comes from the real idac (4.1 to 4.7 ns) and its dither, with the ring noise off, is 0.095, 0.069 and 0.087 UIpp at typ, slow and fast. The lane's bits are a count of 286 or 287 simulated bits, which proves no low error rate.

## Budgets of the plan

| Budget | Figure | Run | Status |
|---|---|---|---|
| CTLE peaking at 1 GHz, 6 to 8 dB | 7.2, 6.6, 7.2 dB (typ, slow, fast) | eye bench | met |
| trim LSB at most 2 mV, range at least ±50 mV | 1.85, 1.69, 2.03 mV and ±57, ±52, ±63 mV | hand runs of the slicer alone | LSB 0.03 mV over at fast |
| slicer resolves 10 mV within 450 ps at slow | 334 to 342 ps | hand run of the slicer alone | met |
| phase spacing error under 10 ps | 2.32, 2.62, 2.32 ps without mismatch; 16.1 ps worst over five mismatch samples at typ (extracted ring) | ring bench, ring_spacing bench | missed with mismatch |
| slicer clock edges under 50 ps | at most 74, 98, 61 ps, not resolved at the bench's 25 ps step | ring bench | unverified |
| d ln f / d ln I within 0.9 to 1.1 around mid-scale | 0.86, 0.73 to 0.76, 0.94 to 0.95 (extracted ring) | ring bench | missed at typ and slow |
| ring code step settles within 4 ns at slow | 90% at 7.7 ns (6.8 ns at typ, 6.1 ns at fast, extracted ring) | ring bench at slow | missed |
| neighbouring bands at most 10% apart | at most 5.6, 5.5, 5.4% (extracted ring) | ring bench | met |
| idac monotonic | DNL from −0.27 to +0.22 LSB over six mismatch samples at each corner | idac bench | met |
| idac code step settles within 2 ns | 6.3, 9.4 and 5.1 LSB from the final current 2 ns after the worst step at typ, slow and fast, against 1% of the step; glitch of 109 to 278 LSB at 511 to 512 | a copy of the idac bench of commit d19f3fc with gear integration, no longer in the project (note "Idac code-step settling, third attempt") | missed |
| demux samples 150 ps after the slicer settles at slow | 523 ps | `tools/demux_logic_check.py` | met |
| loop latency at most three clk125 cycles | 2.55 cycles from a word's centre (2.08 from its last crossing, 3.02 from its first) | logic bench case vote_to_code_latency | met |
| dither within the bang-bang budget of 0.066 UIpp | 0.095, 0.069, 0.087 UIpp with the ring noise off (model bench); 0.087 to 0.102 UIpp in the logic bench's start-at-code cases | model bench, logic bench | missed (pending loop_dither) |
| timing margin a side at slow within half the deterministic eye | 0.283 UI for 7.03 σ of 0.0403 UI rms (the transmitter's 0.018 UI and the loop's 0.036 UI of wander under the clock path's noise at slow, model bench), 0.051 UI of half the worst measured dither (0.102 UIpp, logic bench), 0.033 UI of phase spacing error, 0.013 UI of jitter-tracking lag and 0.005 UI of delta-sigma wander, 0.385 UI in all, so the eye must be 0.77 UI wide against 0.80 UI at slow (`make eye-phases`, worst aggressor phase) | plan's timing budget with the measured dither and wander | met |
