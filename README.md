# Gauro

Gauro is a 2 GBd NRZ receiver slice for chiplet links on an organic package, built in the SG13G2 1.2 V CMOS process and specified from 1.14 to 1.26 V and from −40 to 105 °C. It terminates and equalises the line, samples it with eight StrongARM slicers clocked from a 500 MHz four-stage ring, and recovers its own clock with a digital bang-bang loop that steers the ring through a current DAC. The ring is banded at constant relative gain: its bands switch capacitance at an unchanged mid-scale current, so one DAC step is the same fraction of the frequency in every band and at every corner, and the loop needs no gain table.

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

Every figure comes from the CI run of `signoff run signoff/gauro.toml` (schematic, no block drawn yet) unless the row names another run. The model's figures come from the model on block simulations at the same corner.

| Row | Limit | Figure | Source |
|---|---|---|---|
| channel_loss | 6.0 to 6.3 dB | 6.15 dB | channel model |
| channel_fext | −32 to −28 dB | −30.0 dB from each aggressor pair | channel model |
| channel_pulse | at most 5% | 0.004% | channel model |
| ctle_eye_width | at least 0.40 UI at slow | 0.83 UI | schematic |
| ctle_eye_height | at least 90 mV at slow | 602 mV | schematic |
| ring_band_coverage | 100% at every corner | 100% at typ, slow and fast, from per-code frequencies | schematic |
| ring_600 (stretch) | at least 600 MHz at typ | 580 MHz, not met | schematic, pending |
| slicer_offset | at most 12 mV over 16 samples | worst 3.47 mV (fast sample 9) | schematic, mismatch |
| idac_dnl_min, idac_dnl_max (project rows) | −0.5 to +1 LSB over 6 samples | −0.27 LSB (slow sample 2) and +0.22 LSB (fast sample 6), met at every corner | schematic, mismatch |
| ring_phase_spacing (project row) | at most 10 ps over 5 samples | 11.2 ps (typ sample 4, samples from 7.1 ps), not met after three attempts | schematic, mismatch, pending |
| logic_bench | no failure | 0 failures in 20 cases | logic around the model |
| logic_reset | no unknown output | 0 unknown outputs | Icarus |
| lock_time | at most 100 µs | 67.5 to 69.3 µs, worst at slow | model |
| ber_poles_low, ber_poles_high | below 1e-12 | log10 −121 worst with the poles low (slow) and −275 worst with the poles high (fast) | model |
| margin_1e15 (stretch) | at least 0.10 UI | 0.22 UI at slow to 0.28 UI at fast | model |
| prbs7_errors_typ, prbs7_bits_typ | 0 errors over at least 120 bits after lock | 0 errors in 287 bits, phase held (−0.059 UI at the first update, −0.0003 UI over the last eight) | schematic |
| prbs7_errors, prbs7_bits | the same at every corner, extracted ring | typ and fast hold with 0 errors in 287 bits; slow fails its hold test with 0 errors in 286 bits (a steady −0.058 UI against 0.054 UI); the ring is not drawn yet | schematic, pending |
| energy | at most 10 pJ/bit at typ | 2.80 pJ/bit, the logic's own power not counted | schematic |
| model_agreement | at most 20% | 2.0% at typ and 3.8% at fast; not taken at slow | model and schematic, pending |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | no flow yet | pending |
| prbs7_2g4_errors, prbs7_2g4_bits (stretch) | | no 2.4 GBd lane yet | pending |

The loop holds its phase in the transistor lane at typ and fast. The lane starts from the model's state 0.08 UI off the model's phase, early at typ and fast and late at slow, and the loop pulls the samplers back within the hold limit (`doc/plots/training_trace.png`). Two changes made it hold. The idac is now divided at three levels and monotonic by construction, and the model's ring table is scaled to a run of the lane's own circuit at the start band, so it reads the lane's ring within 14 ppm at typ, 17 ppm at slow and 274 ppm at fast at the start code. The model also hands over the loop integral's own code without a pending kick.

At slow the loop pulls the samplers from 0.115 UI late through zero and then holds a steady −0.058 UI, just outside the limit of 0.054 UI. The lane's ring in closed loop needs a code about 2 LSB below the model's integral there, and the integral path closes that at 1/64 LSB an update, too slowly for the run (note "Slow lane holds a static phase offset"). The other open items are on the pending list (`signoff/pending`): the drawn ring, the flow, the planted faults, the 2.4 GBd lane, the idac's code-step settling, the ring's phase spacing under mismatch, and the run time of the lane and of the slicer's mismatch run.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs the benches at every corner and holds each figure to the specification |
| ngspice 45 with d_cosim | every simulation |
| Icarus Verilog 13 | the logic in d_cosim, the logic unit bench and the reset test |
| Verilator 5 and g++ | the link model and the logic bench around it, and lint of the logic |
| Python 3 with numpy and pytest | bench scripts, measurements and their tests |
| KLayout 0.30 with the kit's PCells | `layout/ring.py`, which draws the ring |
| Magic and Netgen | the ring's DRC, LVS and extraction, run by `signoff` |
| the SG13G2 PDK under `$PDK_ROOT` | device models, standard cells and PCells |

Only a run of `signoff run signoff/gauro.toml` (the slice) or `signoff run signoff/ring.toml` (the drawn ring) whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Use

On a fresh machine, from the project's root:

```
make lane     # the model and the transistor lane at the typical corner
make test     # builds, runs the unit tests, then signoff run and the pending list, as CI does
```

`make unit` runs the unit tests alone, `make -C model run` runs the model on its hand-made inputs, `make plots` redraws the plots in `doc/plots/` (it needs matplotlib), and `signoff sim signoff/gauro.toml BENCH --corner typ` runs one bench at one corner while designing.

The CI run of this change took 32 minutes on 8 cores and 165 CPU minutes in all, 158 of them in the benches: the lane 16 to 29 CPU minutes a corner with the model's block runs that it repeats, the slicer's mismatch run 10 to 18, and every other bench at most 5 a corner. `make test` prints the table of CPU time by bench and corner. The lane at fast and the slicer's mismatch run are over their own budgets and stand on the pending list.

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
