# Gauro

Gauro is a 2 GBd NRZ receiver slice for chiplet links on an organic package, built in the SG13G2 1.2 V CMOS process and specified from 1.14 to 1.26 V and from −40 to 105 °C. It terminates and equalises the line, samples it with eight StrongARM slicers clocked from a 500 MHz four-stage ring, and recovers its own clock with a digital bang-bang loop that steers the ring through a current DAC. The ring is banded at constant relative gain: its bands switch capacitance at an unchanged mid-scale current, so one DAC step is the same fraction of the frequency in every band and at every corner, and the loop needs no gain table. A three-bit range trim scales the whole DAC by about 1.25 a step and is searched before the band, so band 8 lands near 500 MHz over every mix of process, passives, supply and temperature, and the DAC's reference sums a VGS/R current with a small constant-gm current so that a locked ring drifts little with temperature. The DAC copies that reference through a low-pass near 16 kHz, so the reference's own noise reaches the ring only where the loop tracks it, and a detector on the range code bypasses the filter for about 2 µs after each range change.

```
 TX ─ channel ─┬─ pad/ESD ─ term ─ CTLE ─┬─ 4 data slicers ─┐
  aggressors ──┘           (vtt)         └─ 4 edge slicers ─┴─ demux 8:16 ─ rx_logic ─ data, edge words
                                               ▲ ph0..ph7       ▲ ph0              │
                                  idac ─ ring + phase buffers ◄── band, enable ────┤
                                    ▲                                              │
                                    └──────────────── DAC code ◄───────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the loop logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim in the transistor lane. The block pages in `doc/blocks/` and the datasheet in `doc/datasheet.md` describe the design.

## Results

The ring is drawn (`layout/ring.py`) and every bench simulates its extracted netlist, with the other blocks from their schematics. Every figure comes from the CI run of commit d921253 (`signoff run signoff/ring.toml`, then `signoff run signoff/gauro.toml`) unless the row names another run. The model's figures come from the model on block simulations at the same corner, with the ring table taken from the extracted ring at the range that the search keeps.

| Row | Limit | Figure | Source |
|---|---|---|---|
| channel_loss | 6.0 to 6.3 dB | 6.15 dB | channel model |
| channel_fext | −32 to −28 dB | −30.0 dB from each aggressor pair | channel model |
| channel_pulse | at most 5% | 0.004% | channel model |
| ctle_eye_width | at least 0.40 UI at slow | 0.805 UI at the worst pair of aggressor phases (0 and 0.25 UI, from `make eye-phases`, page "Eye over aggressor phases and PRBS15"); 0.781 UI with PRBS15 (`make eye-prbs15`) | schematic |
| ctle_eye_height | at least 90 mV at slow | 594 mV at the same pair; 547 mV with PRBS15 | schematic |
| ring_band_coverage (ring's configuration) | 100% at typ, slow, fast, slow_cold and fast_hot | 100% at all five, kept range 4, 5, 4, 5 and 4 (signoff run signoff/ring.toml: SIGNOFF PASS) | extracted ring |
| ring_band_coverage (slice) | 100% at every corner | 100% at typ, slow and fast (359.9 to 720.8 MHz over the kept range) | extracted ring |
| ring_600 (stretch) | at least 600 MHz at typ | 687.9 MHz, printed as met (stretch) by the ring's configuration and as met on the schematic (stretch) by the slice's, whose ring bench also lists the undrawn idac, bias, slicers and demux | extracted ring, schematic loads |
| ring_drift_temp (project) | at most 6% over −40, 27 and 105 °C at typ | 2.97% (kept range 4, band 8, code 512) | extracted ring |
| ring_supply (project) | at most 200 ppm/mV at typ | 115 ppm/mV | extracted ring |
| slicer_offset | at most 12 mV over 16 samples | worst 5.28 mV (typ sample 6); 2.98 mV at slow, 2.93 mV at fast, a figure from every sample | schematic, mismatch |
| idac_dnl_min, idac_dnl_max (project rows) | −0.5 to +1 LSB over 6 samples at every range judged | −0.45 LSB (slow sample 6) and +0.21 LSB (slow sample 1), met at every corner | schematic, mismatch |
| demux_bit_errors (project) | no error at typ, slow and fast | 0 errors in 192, 176 and 192 bits | schematic |
| idac_range_settle (project) | at most 0.5% at every corner | 0.16%, 0.17% and 0.34% at typ, slow and fast: the mean current that a probe counts after a range step, against the settled current | schematic |
| idac_range_residual (project) | at most 0.25% at every corner | 0.003%, 0.032% and 0.081% 1 µs after the reference filter's bypass ends; the current is still falling when the step run ends 3.4 to 4.1 µs later, 0.21%, 0.13% and 0.19% low (pending, idac_residual_tail) | schematic |
| ring_phase_spacing (project row) | at most 10 ps over 5 samples | 14.8 ps (typ sample 3, samples from 7.0 ps), not met after three attempts | extracted ring, mismatch, pending |
| logic_bench | no failure | 0 failures in 27 cases, a vote moving the code 2.55 clk125 cycles later on average (2.08 to 3.02) | logic around the model |
| logic_reset | no unknown output | 0 unknown outputs | Icarus |
| lock_time | at most 100 µs | 78.4, 79.2 and 84.0 µs at typ, slow and fast, with the clock path's noise on the ring | model |
| ber_poles_low, ber_poles_high | below 1e-12 | estimated log10 −15.9, −17.2 and −16.1 with the poles low and −16.7, −20.6 and −17.2 with the poles high at typ, slow and fast | model |
| ring_phase_noise (project) | at most −87 dBc/Hz at 1 MHz at every corner | −89.6, −91.3 and −88.4 dBc/Hz (FM noise 47.0, 38.5 and 53.8 Hz/√Hz) | schematic bias and idac, extracted ring's input stack |
| margin_1e15 (stretch) | at least 0.10 UI | not met: 0.010, 0.026 and 0.020 UI at typ, slow and fast | model |
| prbs7_errors_typ, prbs7_bits_typ | 0 errors over at least 120 bits after lock | 0 errors in 287 bits, phase held (−0.087 UI at the first update, +0.013 UI at the last) | extracted ring |
| prbs7_errors, prbs7_bits | the same at every corner, extracted ring | 0 errors in 287, 286 and 287 bits at typ, slow and fast, each with its phase held (slow +0.133 to +0.003 UI, fast −0.086 to +0.008 UI) | extracted ring |
| energy | at most 10 pJ/bit at typ | 2.81 pJ/bit, the logic's own power not counted | extracted ring |
| model_agreement | at most 20% | 2.0% at typ, 0.003% at slow and 3.8% at fast | model and transistors |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | no flow yet | pending |
| prbs7_2g4_errors, prbs7_2g4_bits (stretch) | | no 2.4 GBd lane yet | pending |

The error rates are estimates over 16 000 bits a setting. Each bit's probability comes from the time distance between its sampling instant and its crossings of that slicer's threshold, over the root-sum-square of the transmitter's 0.018 UI rms and the ring's wander as the loop leaves it under the clock path's own noise (estimate_ring_jitter_ui_rms): 0.042, 0.036 and 0.044 UI rms at typ, slow and fast, the difference between a run with the noise that the clock path noise bench measures and the same run without it. The estimate also takes 1.25 to 1.32 mV rms of slicer noise, a phase spacing error of 16.1 ps toward the nearer crossing and a 12 mV residual on each slicer in its worse direction (notes "Error estimate through the slope at the sampling instant" and "Ring control-current noise"). The bench covers the clock path from the bias block to the ring's input stack; the noise of the ring's own stage devices is not in it. With the noise in the loop the stretch row margin_1e15 is missed. The bathtub behind it is written beside each model run (`bathtub.csv`).

The loop holds its phase in the transistor lane at every corner on the extracted ring. The lane starts from the model's state 0.08 UI off the model's phase and the loop pulls the samplers back within the hold limit (`doc/plots/training_trace.png`, drawn from the typical lane of an earlier CI run, commit 15ba1dc).

`make crossed` runs the short bench of every block at five crossings of the specified ranges that the locked corners do not pair, and writes `doc/crossed.md` (runs on commit d921253, table and notes in "Crossed corners"). The bands cover 450 to 550 MHz at all five, the eye, slicer and demux hold, and the model locks within 79.0 to 92.1 µs with estimated error rates of log10 −14.2 or below and a clock path phase noise of −88.3 to −90.9 dBc/Hz at all five (the stretch margin is missed at each; at slow_cold and slow_cold_bcs the loaded anchor of its ring table found its operating point only with 10 TΩ from every node to ground, ring_anchor_shunt). The idac holds except one sample of six at range 5 at ff with bcs passives and 105 °C (−0.54 and −0.56 LSB), a range that the search does not keep there. Its range settling misses both rows at ff with wcs passives and −40 °C (0.60 % and 0.57 %), where the copies' gate leakage drops most across the reference filter's resistor, and the residual at ss with bcs passives and −40 °C (0.34 %), where the bypass switch turns off early in its release. The ring's spread over temperature at a fixed setting reaches 10.4% at ff with wcs passives and 1.26 V, and its supply sensitivity 465 to 1307 ppm/mV at the crossings, because the ring's own coefficients on a fixed current differ in sign between ss and ff (notes "Idac reference drift over temperature" and "Ring supply sensitivity at a fixed current").

The other open items are on the pending list (`signoff/pending`): the flow, three of the four planted faults, the 2.4 GBd lane, the stretch timing margin, the idac filter's start from a supply ramp, the loop's dither against its budget, a frequency check repeated in track, the idac's code-step settling, the ring's code step, slope and phase spacing under mismatch, the crossings' drift, supply, idac and range settling misses, and the run time of some benches.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs the benches at every corner and holds each figure to the specification |
| ngspice 45 with d_cosim | every simulation |
| Icarus Verilog 13 | the logic in d_cosim, the logic unit bench and the reset test |
| Verilator 5 and g++ | the link model and the logic bench around it, and lint of the logic |
| Python 3.11 or later with its venv module | bench scripts, measurements and their tests, in the environment `build/venv` that the Makefile makes from `requirements.txt` |
| KLayout 0.30 with the kit's PCells | `layout/ring.py`, which draws the ring |
| Magic and Netgen | the ring's DRC, LVS and extraction, run by `signoff` |
| the SG13G2 PDK under `$PDK_ROOT` | device models, standard cells and PCells |

Only a run of `signoff run signoff/gauro.toml` (the slice) or `signoff run signoff/ring.toml` (the drawn ring) whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Use

On a fresh machine with the tools above on `PATH`, from the project's root:

```
make lane     # the model and the transistor lane at the typical corner, 14 CPU minutes in the CI run of commit d921253
make test     # builds, draws and extracts the ring, runs the unit tests, then signoff run on the ring and the slice, the CPU table and the pending list, as CI does
```

The first target that needs Python makes the environment `build/venv` from `requirements.txt` with `python3 -m venv` (Debian's python3-venv package), and every script runs in it, the benches that `signoff` starts included. `.ci/run` installs make, g++ and Python with apt, stops with a message that names any other tool of the table missing from `PATH`, and then runs `make test`.

`make lane` runs the lane bench into `build/lane` and prints each stage (block runs, model, lane) as it starts. Every minute it prints the deck that ngspice is running and, during the lane itself, the simulated time from the logic's trace.

`make crossed` runs every block's short bench at the five crossings and rewrites `doc/crossed.md` (about 110 CPU minutes; `CROSSED="gauro.eye"` runs a subset), `make unit` runs the unit tests alone, `make -C model run` runs the model on its hand-made inputs, `make plots` redraws the plots in `doc/plots/`, `make help` lists the targets, and `signoff sim signoff/gauro.toml BENCH --corner typ` runs one bench at one corner while designing.

The CI run of commit d921253 took 32 minutes on 8 cores with `make -j4 crossed` running beside it (load average 5.2, 8.5 and 9.5 at its end) and 138.5 CPU minutes in the two configurations: the lane 13 to 18 CPU minutes a corner, the idac bench 7 to 12, the slicer's mismatch run 5 to 8, the model bench 3.6 to 4.5, the ring's own configuration 2.4 to 3.1 a corner, and every other bench at most 4 a corner. With the 1.6 times that a loaded machine can add that is about 222 CPU minutes, above the 200 that two cores give in CI's 120. The CI run of commit 86c0584 (the same code, documents only changed) took 115.5 CPU minutes with nothing else running, about 185 with that reserve; and that of commit 1bc81dd, the same code on the same quiet machine, 162.1 (about 259); the budget does not hold on every run, and it stands on the pending list (ci_cpu_reserve). The CI run of commit 094b0d0, on the same circuit with nothing else running, took 258 CPU minutes on a machine on which unchanged benches read 1.3 to 1.7 times their CPU here. `make test` ends with `make cpu`, the table of CPU time by bench and corner from the run folders of the two configurations (`build/signoff/ring` and `build/signoff/gauro`), with the machine's core count and load average, and fails when a run printed no CPU figure. The idac bench is over its own budget in that run, and the slicer's mismatch run, the model bench and the lane are within theirs but not with the 1.6 times reserve; they stand on the pending list.

## Layout

| Folder | Content |
|---|---|
| `cells/` | the seven leaf blocks, one subcircuit a file |
| `layout/` | `ring.py`, the klayout.db script that draws the ring |
| `lane/` | the lane netlist and the logic's d_cosim interface, included by the lane bench |
| `model/` | the C++ link model around the Verilated rx_logic, and the logic bench |
| `channel/` | the bench channel and its generator |
| `rtl/` | rx_logic, the loop logic with its sequencer, searches and register block |
| `benches/` | bench scripts and decks, one a bench |
| `tools/` | the ngspice runner, measurements and generators that the benches share |
| `tests/` | unit tests, the logic unit bench and test cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block pages, design review, notes on design failures, plots |
