# Gauro

Gauro is a 2 GBd NRZ receiver slice for chiplet links on an organic package, built in the SG13G2 1.2 V CMOS process and specified from 1.14 to 1.26 V and from −40 to 105 °C. It terminates and equalises the line, samples it with eight StrongARM slicers clocked from a 500 MHz four-stage ring, and recovers its own clock with a digital bang-bang loop that steers the ring through a current DAC. The ring is banded at constant relative gain: its bands switch capacitance at an unchanged mid-scale current, so one DAC step is the same fraction of the frequency in every band and at every corner, and the loop needs no gain table.

```
 TX ─ channel ─┬─ pad/ESD ─ term ─ CTLE ─┬─ 4 data slicers ─┐
  aggressors ──┘           (vtt)         └─ 4 edge slicers ─┴─ demux 8:16 ─ rx_logic ─ data, edge words
                                               ▲ ph0..ph7       ▲ ph0              │
                                  idac ─ ring + phase buffers ◄─── band ───────────┤
                                    ▲                                              │
                                    └──────────────── DAC code ◄───────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the loop logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim in the transistor lane. The block pages in `doc/blocks/` and the datasheet in `doc/datasheet.md` describe the design.

## Results

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| channel_loss | 6.0 to 6.3 dB | 6.15 dB | channel model | `signoff sim signoff/gauro.toml channel --corner typ` |
| channel_fext | −32 to −28 dB | −30.0 dB from each aggressor pair | channel model | same run |
| channel_pulse | at most 5% | 0.004% | channel model | same run |
| ctle_eye_width | at least 0.40 UI at slow | 0.83 UI (0.84 typ, 0.86 fast) | schematic | `signoff sim signoff/gauro.toml eye --corner slow` (and typ, fast) |
| ctle_eye_height | at least 90 mV at slow | 603 mV (609 typ, 605 fast) | schematic | same runs |
| ring_band_coverage | 100% at every corner | 100% at typ, slow and fast | schematic | `signoff sim signoff/gauro.toml ring --corner typ`, then `--corner slow,fast` |
| ring_600 (stretch) | at least 600 MHz at typ | 666 MHz | schematic | same run at typ |
| slicer_offset | at most 12 mV over 16 samples | worst 3.69 mV (fast sample 12), 1.80 typ, 1.73 slow | schematic, mismatch | `signoff sim signoff/gauro.toml slicer` (16 samples at each corner) |
| prbs7_errors_typ | 0 errors | 0 errors (logic's checker also 0) | schematic | `signoff run signoff/gauro.toml` in CI (lane bench at typ) |
| prbs7_bits_typ | at least 120 bits | 256 bits of 400 sent | schematic | `signoff run signoff/gauro.toml` in CI (lane bench at typ) |
| energy | at most 10 pJ/bit at typ | 2.54 pJ/bit (logic's standard cells only, the synthesised logic not yet counted) | schematic | `signoff run signoff/gauro.toml` in CI (lane bench at typ) |
| prbs7_errors, prbs7_bits | every corner, extracted ring | not met: slow and fast not brought up, ring not drawn | | pending |
| model_agreement, lock_time, ber_poles_low, ber_poles_high, margin_1e15 | | no model yet | | pending |
| logic_bench, logic_reset | | no logic bench around the model yet | | pending |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | no flow yet | | pending |
| prbs7_2g4_errors, prbs7_2g4_bits (stretch) | | no 2.4 GBd lane yet | | pending |

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs the benches at every corner and holds each figure to the specification |
| ngspice 45 with d_cosim | every simulation |
| Icarus Verilog 13 | the logic in d_cosim and the logic unit bench |
| Verilator | lint of the logic |
| Python 3 with numpy and pytest | bench scripts, measurements and their tests |
| the SG13G2 PDK under `$PDK_ROOT` | device models and standard cells |

Only a run of `signoff run signoff/gauro.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Use

On a fresh machine, from the project's root:

```
make lane     # the transistor lane at the typical corner
make test     # builds, runs the unit tests, then signoff run and the pending list, as CI does
```

`make unit` runs the unit tests alone, `make plots` redraws the plots in `doc/plots/` (it needs matplotlib), and `signoff sim signoff/gauro.toml BENCH --corner typ` runs one bench at one corner while designing.

The whole CI run (`.ci/run`) took 51 minutes on 8 cores, most of it the transistor lane at the typical corner (about 6 CPU seconds a bit) and the ring bench at three corners (about 25 CPU minutes each). Both are far above their aims and stand on the pending list.

The typical lane meets its rows, but its sampling phase drifts by 0.27 UI over the run because its start code is taken before the ring's bias settles. The loop does not yet hold the phase, and this stands on the pending list too (see `doc/notes/lane-phase-drift.md`).

## Layout

| Folder | Content |
|---|---|
| `cells/` | the seven leaf blocks, one subcircuit a file |
| `lane/` | the lane netlist and the logic's d_cosim interface, included by the lane bench |
| `channel/` | the bench channel and its generator |
| `rtl/` | rx_logic |
| `tools/` | bench scripts and measurements |
| `benches/` | plain ngspice decks |
| `tests/` | unit tests, the logic unit bench and test cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block pages, design review, notes on design failures, plots |
