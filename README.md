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

The ring is drawn (`layout/ring.py`) and every bench simulates its extracted netlist, with the other blocks from their schematics. Every figure comes from the CI run of commit 15ba1dc (`signoff run signoff/ring.toml`, then `signoff run signoff/gauro.toml`) unless the row names another run. The model's figures come from the model on block simulations at the same corner, with the ring table taken from the extracted ring.

| Row | Limit | Figure | Source |
|---|---|---|---|
| channel_loss | 6.0 to 6.3 dB | 6.15 dB | channel model |
| channel_fext | −32 to −28 dB | −30.0 dB from each aggressor pair | channel model |
| channel_pulse | at most 5% | 0.004% | channel model |
| ctle_eye_width | at least 0.40 UI at slow | 0.83 UI | schematic |
| ctle_eye_height | at least 90 mV at slow | 602 mV | schematic |
| ring_band_coverage | 100% at every corner | 100% at typ, slow and fast (bands from 351.8 at slow to 705.5 at fast MHz); signoff holds the ring's own row open until its loads are drawn too | extracted ring, pending in the ring's configuration |
| ring_600 (stretch) | at least 600 MHz at typ | 694.3 MHz | extracted ring |
| slicer_offset | at most 12 mV over 16 samples | worst 3.47 mV (fast sample 9) | schematic, mismatch |
| idac_dnl_min, idac_dnl_max (project rows) | −0.5 to +1 LSB over 6 samples | −0.27 LSB (slow sample 2) and +0.22 LSB (fast sample 6), met at every corner | schematic, mismatch |
| ring_phase_spacing (project row) | at most 10 ps over 5 samples | 16.1 ps (typ sample 3, samples from 7.0 ps), not met after three attempts | extracted ring, mismatch, pending |
| logic_bench | no failure | 0 failures in 20 cases | logic around the model |
| logic_reset | no unknown output | 0 unknown outputs | Icarus |
| lock_time | at most 100 µs | 66.2 to 68.9 µs, worst at fast | model |
| ber_poles_low, ber_poles_high | below 1e-12 | log10 −114 worst with the poles low (slow) and −270 worst with the poles high (fast) | model |
| margin_1e15 (stretch) | at least 0.10 UI | 0.23 UI at slow to 0.27 UI at fast | model |
| prbs7_errors_typ, prbs7_bits_typ | 0 errors over at least 120 bits after lock | 0 errors in 287 bits, phase held (−0.060 UI at the first update, +0.028 UI over the last eight) | extracted ring |
| prbs7_errors, prbs7_bits | the same at every corner, extracted ring | 0 errors in 287, 286 and 287 bits at typ, slow and fast, each with its phase held (slow +0.067 to +0.002 UI, fast −0.061 to +0.007 UI); signoff notes that the other blocks are schematics | extracted ring |
| energy | at most 10 pJ/bit at typ | 2.82 pJ/bit, the logic's own power not counted | extracted ring |
| model_agreement | at most 20% | 2.0% at typ, 0.003% at slow and 3.8% at fast | model and transistors |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | no flow yet | pending |
| prbs7_2g4_errors, prbs7_2g4_bits (stretch) | | no 2.4 GBd lane yet | pending |

The loop holds its phase in the transistor lane at every corner on the extracted ring. The lane starts from the model's state 0.08 UI off the model's phase and the loop pulls the samplers back within the hold limit (`doc/plots/training_trace.png`, drawn from the typical lane of that CI run). The slow lane first held a steady offset because the off band units' plates floated and the ring crept faster at a held code; an equalising NMOS on every plate fixed it (note "Ring frequency creeps at a held code"). The drawn ring's nodes carry about 22 fF of wiring each, so its stages take a quarter more current than the schematic ring's did (note "Ring nodes carried a full-width track each").

The other open items are on the pending list (`signoff/pending`): the flow, three of the four planted faults, the 2.4 GBd lane, the idac's code-step settling, the ring's code step, slope and phase spacing under mismatch, the crossed corners, and the run time of the lane and of the slicer's mismatch run.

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
make test     # builds, draws and extracts the ring, runs the unit tests, then signoff run on the ring and the slice and prints the pending list, as CI does
```

`make unit` runs the unit tests alone, `make -C model run` runs the model on its hand-made inputs, `make plots` redraws the plots in `doc/plots/` (it needs matplotlib), and `signoff sim signoff/gauro.toml BENCH --corner typ` runs one bench at one corner while designing.

The CI run of commit 15ba1dc took 35 minutes on 8 cores and 186 CPU minutes in all, 181 of them in the benches: the lane 22 to 29 CPU minutes a corner with the model's block runs that it repeats, the slicer's mismatch run 11 to 17, the ring's own configuration 3 to 4 a corner, and every other bench at most 6 a corner. `make test` prints the table of CPU time by bench and corner. The lane at fast and the slicer's mismatch run are over their own budgets and stand on the pending list.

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
