# Ring

The ring is a four-stage pseudo-differential current-starved ring oscillator with eight phase buffers. Every starving device mirrors the one current that the idac sources into the ring at iin, and a 4-bit band code switches MIM capacitors onto the eight ring nodes. A band therefore moves the frequency at an unchanged current, and one DAC step is the same fraction of the current in every band.

## Core

Each half of a stage is a starved inverter. A PMOS of twenty 2.5 µm by 0.5 µm units sits at vdd and an NMOS of twenty 1 µm by 0.5 µm units at vss, each carrying 13 µA per unit at the mid-scale current (260 µA per device). The stage switches between them and the node are 16 µm (PMOS) and 8 µm (NMOS) wide, so that the starving devices and not the switches set the current of every edge. A starved cross-coupled inverter pair at a quarter of the stage current (five units, 1 µm and 0.5 µm switches) holds the two halves of each stage in opposition.

```
  bias                                      one stage half, eight in the ring

  vdd ── P diode, 32 units ── vbp                   vdd
  vbp ── N leg, 32 units, gate iin ── vss            │
  iin ── N diode, 8 units ── vss          vbp ── P starve, 20 units
                                                     │
                                         input ── P switch, 16 µm
                                                     ├── node: next stage, latch, buffer, band caps
                                         input ── N switch, 8 µm
                                                     │
                                          iin ── N starve, 20 units
                                                     │
                                                    vss
```

The stages carried sixteen and four units until the ring was drawn. The drawn ring's nodes carry about 22 fF of wiring each, which made it 7% too slow at the top of the slow corner's bands, and a quarter more current at the same DAC code restored the coverage (note "Ring nodes carried a full-width track each").

The bias is an NMOS diode of eight units at iin (104 µA at mid-scale) and a leg of 32 units that feeds a PMOS diode of 32 units at vbp. Both rails of the ring are thus copies of iin. The PMOS bias node carries the gates of 200 starving units, so the leg and its diode are four times the NMOS diode to let vbp follow a code step quickly (see the code step below).

Stage k takes the nodes of stage k−1 (stage 0 takes stage 3 crossed over), so the nodes switch in the order p0, n1, p2, n3, n0, p1, n2, p3 for rising edges, one eighth of a period apart.

## Bands

Each of the eight nodes carries four binary-weighted MIM capacitors (1, 2, 4 and 8 units of 1.3 µm by 1.3 µm, about 2.6 fF a unit) whose bottom plates reach vss through NMOS switches. A band bit at 1 turns its switch off, so a higher band code gives a higher frequency. An off capacitor still loads the node through the switch junction, which is kept small (0.3 µm per unit). A minimum NMOS from each bottom plate to its node, with its gate on the band bit, conducts while the unit is off and ties the plate to the node in the low half of every period. Without it the off plate floats, dips below vss, and is charged by the switch's junction a little less each period, so the frequency at a held code crept up by about 400 ppm over 150 ns and went on creeping (note "Ring frequency creeps at a held code"). The device and the switch junction that it puts on the node make the ring about 2% slower at the same current.

## Enable and start-up

The pseudo-differential ring has a stable state with both halves equal, which a noiseless simulator never leaves, and a ring latched that way with its bias settled stays latched through a kick. While en is low an NMOS of 4 µm shorts iin to vss and a PMOS of 2 µm pulls vbp to vdd, so no starving device conducts. While kick = 1, a weak NMOS (0.3 µm by 1 µm) pulls p0 low and a weak PMOS pulls n0 high. They are far weaker than a stage, so they only tilt stage 0, and every other node carries the same two devices switched off to keep the load equal on all eight nodes.

A start or restart drops en, holds the kick, raises en and releases the kick once the rails have settled. The ring bench holds en low for 6 ns and the kick for 10 ns after en rises. With en low for only 2.5 ns the ring stayed latched at the slow corner, so the sequencer must hold en low for at least one reference cycle. With the kick released 2 ns after en rose, the ring latched again with ff transistors, wcs passives, 1.26 V and −40 °C, because the divided idac still gave about half its current then.

## Phase buffers

Each phase is the complementary ring node through three inverters. The first is 1 µm by 0.3 µm (NMOS) and 2 µm by 0.3 µm (PMOS), so that its threshold mismatch on the slowly slewing ring node moves a phase by little. The second and third are 1.5/3 µm and 4/8 µm at minimum length. Every phase drives one slicer clock, the demux's flop or its matching dummy, and about 20 fF of wire, so the eight loads are equal.

| Phase | Ring node | Use |
|---|---|---|
| ph0 | n0 | data slicer 0, demux |
| ph1 | p1 | edge slicer 0, dummy |
| ph2 | n2 | data slicer 1, demux |
| ph3 | p3 | edge slicer 1, dummy |
| ph4 | p0 | data slicer 2, demux |
| ph5 | n1 | edge slicer 2, dummy |
| ph6 | p2 | data slicer 3, demux |
| ph7 | n3 | edge slicer 3, dummy |

## Layout

`layout/ring.py` draws the ring with the kit's PCells through klayout.db and writes `build/layout/ring.gds` (`make layout`, never committed). The four stage pairs sit two by two, stages 0 and 1 above and 3 and 2 mirrored below a band that carries the eight phase lines to the left edge between grounded shields. In each pair the two halves face each other, so the latch and the main devices of both halves meet at the core, where each node is tapped. A node runs on one metal-5 track to its partner's latch gate and the next stage's input, along its row or down to the other row, and the crossed link from stage 3 to stage 0 is one of the two links between the rows. Each half carries its fifteen MIM units, the band switches over their equalisers, the starving devices (the latch's fingers and the stage's on one diffusion), the inverter, latch and kick devices, and its phase buffer below. The bias row is on top, with the control tracks of each row joined at the right edge. Ports are labelled on metal 3 and 4 at the edges (controls at the left, en at the top, phases at the left end of the phase band) and vdd and vss on the metal-1 rails.

`make extracted` runs `signoff extract` on the drawn ring and merges each device's fingers into one instance with m (`tools/merge_parallel.py`, which keeps every capacitor and the total junction of each net). Both configurations simulate that netlist, so every bench of the slice runs on the extracted ring. Unmerged, Magic's netlist lists 1025 instances against the schematic's 241.

| Figure | Value | Source |
|---|---|---|
| area | 10053 µm² (100.7 × 99.8 µm) | signoff, ring.area_um2 |
| wiring, whole ring | 1307 fF | signoff pex, ring.wiring_fF, merged netlist |
| wiring on each ring node | 21.56 to 21.96 fF | extracted netlist, summed by net |
| wiring on each phase line | 10.97 to 11.22 fF | extracted netlist, summed by net |
| wiring on iin and vbp | about 150 and 165 fF | extracted netlist (16 and 4 unit layout) |

![ring layout](../plots/ring_layout.png)

The picture is drawn by `tools/plot_layout.py` from `build/layout/ring.gds` (`make plots`).

DRC and LVS of the drawn ring, its extraction and a planted layout fault run in `signoff run signoff/ring.toml`, whose bench gives the bands of the extracted ring at the five corners of the ring's lock (see the ring's own configuration below). The fault (`tests/faults/band_switch_gate.patch`) wires the band switches' gates to the band bits instead of their inverses, and LVS must catch it.

## Ports

| Port | Direction | Function |
|---|---|---|
| iin | input | NMOS diode, the idac sources the ring current into it |
| en | input | 1 runs the ring, 0 stops its current and frees its nodes |
| kick | input | 1 holds the start-up kick |
| b0..b3 | input | band code, b3 is the MSB, a higher code is faster |
| ph0..ph7 | output | full-swing phases, ph(k+1) rises one eighth of a period after ph(k) |
| vdd, vss | supply | 1.2 V and ground |

## Ring table

`tools/ring_table.py` builds `ring_table.csv` (columns band, code, f_hz, 16 × 1024 rows) for the model, with `build_table(header, netlist, vdd, folder)`. It takes the idac's DC current at every code from the idac's own sweep, and the ring's frequency against current in each band from short transient runs of ring, idac and bias:

1. a run of 5 ns at band 8 and code 512 from a running state set by .ic, then 5 ns more with the eight slicers and the demux as loads from the state at its last rising edge of ph0, which give the phase spacing over the last 3.5 ns and a snapshot of the ring's nodes;
2. one run at code 512 that starts from the snapshot and steps through all sixteen bands in Gray order, one band bit at a time, with 2 ns to settle and one period of every phase to measure each band;
3. one run each at codes 0 and 1023 through bands 0, 8 and 15.

In each band, ln f is then the quadratic in ln I through codes 0, 512 and 1023, evaluated at every code's DC current. The end codes of the bands that were not run take the log ratio to their mid-scale frequency from a quadratic in the log of that frequency through bands 0, 8 and 15. The runs use the lane's step (25 ps) and tolerances (`set xtrtol=7`, `.option klu`). The same call writes `ring_snapshot.txt` at band 8 and code 512 (band, code, then node name = voltage for the ring's inner nodes, with ph0 crossing vdd/2 at that instant) for a start by .ic, and `ring_settle.txt` with ring_settle_s, the time constant of the frequency after the code step below. `snapshot()` writes the snapshot for any other band and code.

`range_probes(header, netlist, vdd, folder)` gives band 8 at code 512 at every range from 0 to 7, the probes of the sequencer's range search, from the DC current that the idac and its bias give the ring at each range. `build_table` builds the table at the range that the search keeps and writes `ring_ranges.csv` (the probes and the kept range) beside it.

The sweeps run without the slicers and the demux, which cost three quarters of the CPU time. Over 20 ns at the slow corner the loads moved the frequency at band 8 by less than 50 ppm, because the first buffer inverter is the only load on a ring node. A band switch disturbs the ring for one to three nanoseconds and every segment measures a single period, so a table point carries an error of a few hundred ppm. At the typical corner band 8 at code 512 read between 423.61 and 423.80 MHz in the sweeps of different runs and 423.81 MHz over 40 ns of a run of its own.

Against a converged run (trtol 1, reltol 1e-4, 2 ps maximum step) the lane's step and tolerances read the period of ring, idac and bias 560 ppm long at the typical corner (band 8 and code 512 without loads, 423.809 against 424.048 MHz from 20 to 30 ns). Every frequency of the table and the bench is therefore about 560 ppm low, as in the lane.

## Ring bench

The ring bench (`benches/ring_bench.py`) measures the ring at the range that the sequencer's range search keeps at the bench's corner. `ring_table.range_probes` gives band 8 at code 512 at every range from 0 to 7, and `ring_figures.range_search` repeats the search on them: a binary search from range 4 towards 500 MHz in which a probe that runs slow keeps its bit, then the nearer of the result and its neighbours. At the kept range the bench makes the runs of steps 1 to 3 of the ring table, a code step and a restart from the latched state. Kick, enable, band and code bits reach the blocks through sg13g2_buf_1 cells. Every run but the code step holds one code, so it runs on a copy of the netlist whose idac is its steering core alone, with the gates tied to the rails of that code. The decoder would only add static devices there. The code step from 512 to 576 runs on the whole idac, because the decoder's glitches belong to its response. It starts from the reference's state at band 8 and code 512, settles for 3 ns, measures one period and steps, and runs 14 ns more.

The restart starts with p0, n0, p2 and n2 high and the other nodes low by .ic and kicks from 2 to 4 ns. The check that the kick alone leaves the ring latched runs from 4 to 10 ns, or over 2.2 periods of the ring at band 8 and code 512 if those are longer. En is then held low for 6 ns with the kick held, and the kick is released 10 ns after en rises, once the idac has recovered. The run ends 12 ns and four such periods after en rises. A full period runs from one rising edge of ph0 to the next, with every other phase rising exactly once in between and in ring order, and the restart is judged from these periods and not from a count of edges.

Coverage is judged over the union of ranges, bands and codes. Where the kept range leaves part of 450 to 550 MHz uncovered, the bench also sweeps the bands of the neighbouring range on that side (the range below for a gap under band 8 at code 512 of the kept range, the range above for a gap over it), from an unloaded start run and without the code step, and coverage_pct is taken over both. The fastest frequency that the sequence's searches write, f_search_max_mhz, is the highest of the probes that the range search makes and band 15 at code 1023 of the kept range, which the band and code searches never pass. It is the fastest clock that the logic's timing must hold at that corner, before the flow's derate.

The drift runs hold the kept range, band 8 and code 512. One run is at the corner's own temperature and supply, two move the temperature to the others of −40, 27 and 105 °C, and two move every supply (ring, idac with its bias, loads and control levels) by −30 and +30 mV at the corner's temperature. Each is an unloaded run of 12 ns on the idac's core from the running pattern, as in step 1, and is measured from 6 ns on, because the frequency falls for about 9 ns after such a start while the bias settles. In runs by hand at typical, copies of these runs lengthened to 30 ns gave a supply sensitivity of −72.6 ppm/mV from 20 ns on against −70.6 ppm/mV from 6 to 12 ns, and the frequency at 105 °C 0.17% below its value from 6 to 12 ns. With the constant-gm reference that the bias block had before, runs of 5 ns measured from 1.5 ns read the supply sensitivity 6% high. signoff's header sets the corner's temperature in one `.temp` line, so a run at another temperature includes a copy of the header in which that line alone is replaced, and process, passives, seed and supply stay those of the corner. The slice's configuration makes the drift runs at every corner but its own slow and fast ones (`ring_bench.py --drift any --skip-drift slow,fast`), so CI makes them at typ and `make crossed` at every crossing. `--drift-only` runs the range search and the drift runs alone.

Every deck that carries the slicers starts each of them by .ic from its reset state (rn, rp, xp and xn at vdd, q holding the decision of its inputs). Without it the loaded run found no operating point with ss transistors at −40 °C (note "Ring bench operating point with the slicers loaded").

The bench `ring_spacing` (`benches/ring_bench.py --spacing`) runs only the loaded runs of step 1, on the whole idac at range 4, once for each mismatch sample at typical, where the search keeps range 4. Its decks place the ring ahead of every other instance. The kit draws mismatch instance by instance in the order of the deck, so the ring keeps its draws whatever the other cells hold. In sample 1 at typical, a run without the idac's decoder kept every edge of the unloaded ring to 0.01 ps with the ring first, and moved ph0 by up to 51 ps with the idac ahead of the ring (runs by hand, not kept in the project).

| Figure | Meaning |
|---|---|
| coverage_pct | share of 450 to 550 MHz that some band of the ranges characterised reaches without a code step above half a band step |
| half_band_step_pct | half the mean ratio between neighbouring bands at code 512, the gap threshold |
| code_step_max_ppm, code_step_max_band, code_step_max_code | largest step between neighbouring codes in the table |
| f_max_mhz, f_min_mhz | highest and lowest frequency of the table |
| band_N_low_mhz, band_N_mid_mhz, band_N_high_mhz | band N at codes 0, 512 and 1023 |
| band_step_max_pct, band_step_min_pct | spacing of neighbouring bands at code 512 |
| slope_band_N, slope_min, slope_max | d ln f / d ln I between codes 342 and 682 (±5% of the current), from the table |
| step_slope | the same from the code step at band 8 |
| i_mid_ua, dac_span_low_pct, dac_span_high_pct | idac current at code 512, and at codes 0 and 1023 against it |
| f_mid_mhz | band 8 at code 512 with the loads, over 3.5 ns |
| spacing_error_ps | largest distance of a phase spacing from an eighth of the period, with the loads |
| power_mw | ring with buffers plus idac at band 8 and code 512, with the loads |
| step_settled_4ns_pct, step_settled_pct | share of the frequency step reached 4 ns and 8 ns after the code step |
| step_settle_ns, step_tau_ns | time after which the step stays above 90%, and the time constant from its 10% and 90% times |
| latched_at_start, kick_only_runs | the ring started latched, and whether the kick alone made it complete a full period |
| restart_ok | the ring started latched and ends the run with two or more full periods within 5% of its period at band 8 and code 512 in the table |
| restart_ns, restart_settle_ns | time from en rising to the first full period, and to the first full period from which every period is full and within 5% |
| range_N_mhz | band 8 at code 512 at range N, the probes of the range search |
| range_kept, range_probes | the range that the search keeps and the number of ranges that it probes |
| f_search_max_mhz | fastest frequency that the range, band and code searches write |
| coverage_kept_pct | coverage of the kept range alone |
| ranges_low, ranges_high | lowest and highest range whose bands make coverage_pct |
| f_m40c_mhz, f_27c_mhz, f_105c_mhz | band 8 at code 512 of the kept range at −40, 27 and 105 °C, unloaded |
| drift_m40c_pct, drift_105c_pct | the frequency at −40 and 105 °C against 27 °C |
| drift_temp_pct | highest less lowest of the three over the 27 °C frequency |
| supply_ppm_per_mv, supply_slope_ppm_per_mv | change over ±30 mV of every supply per mV, against the nominal frequency, as a magnitude and with its sign |
| cpu_*_s, cpu_s | CPU time of each run and of the whole bench |

## The ring's own configuration

`signoff/ring.toml` judges the drawn ring alone. Its library and its bench list only the ring, because a row stays on the schematic while any cell that its bench lists has no layout. The idac, bias, slicers and demux, which are not drawn, come into the deck as the fixture that drives and loads the ring. The bench's command writes `$SIGNOFF_NETLIST` (the extracted ring) followed by `cells/idac.sp`, `bias.sp`, `slicer.sp` and `demux.sp` into `fixture.spice` in its run folder and hands that file to `ring_bench.py --bands --netlist`. The row ring_band_coverage is then judged on the extracted ring at the five corners of the ring's lock: typ, slow, fast, slow_cold (ss, wcs passives, 1.14 V, −40 °C) and fast_hot (ff, bcs passives, 1.26 V, 105 °C). The bench prints range_kept at each of them.

## Results

Figures of the ring bench on the extracted ring (20 and 5 starving units), with the idac, bias, slicers and demux from their schematics. The slice's figures come from `signoff sim signoff/gauro.toml ring --corner C -j 1` and those of the ring's own configuration from `signoff sim signoff/ring.toml ring --corner C -j 1`, one run a corner on the files of this change. The runs were made with the cells/idac.sp and cells/bias.sp of this change (cascoded reference mirrors and offset, and a reference that sums constant-gm and VGS/R currents), on a machine that carried a load of about 2 to 5 on its 8 cores.

### Slice configuration

| Figure | typ | slow | fast |
|---|---|---|---|
| range_kept | 4 | 5 | 4 |
| range_4_mhz (band 8, code 512 at range 4) | 505.7 | 454.6 | 533.5 |
| coverage_pct | 100 | 100 | 100 |
| f_min_mhz to f_max_mhz | 360.5 to 689.0 | 387.3 to 722.1 | 382.7 to 719.7 |
| f_search_max_mhz | 689.0 | 722.1 | 719.7 |
| f_mid_mhz (band 8, code 512, loaded) | 506.3 | 537.2 | 533.9 |
| band_step_min_pct to band_step_max_pct | 0.75 to 5.55 | 1.06 to 5.42 | 0.49 to 5.35 |
| half_band_step_pct | 1.24 | 1.32 | 1.10 |
| code_step_max_ppm (at code) | 338 (1) | 299 (1) | 360 (1) |
| slope_min to slope_max | 0.861 to 0.867 | 0.690 to 0.724 | 0.940 to 0.946 |
| step_slope | 0.853 | 0.711 | 0.928 |
| i_mid_ua | 107.2 | 125.9 | 112.1 |
| dac_span_low_pct, dac_span_high_pct | 16.0, 16.0 | 16.0, 15.9 | 16.0, 16.0 |
| spacing_error_ps (no mismatch) | 2.24 | 1.89 | 1.87 |
| step_settled_4ns_pct, step_settled_pct | 49.5, 91.9 | 50.0, 89.0 | 61.0, 95.8 |
| step_settle_ns, step_tau_ns | 7.27, 2.27 | 8.16, 2.81 | 6.50, 2.04 |
| kick_only_runs, restart_ok | 0, 1 | 0, 1 | 0, 1 |
| restart_ns, restart_settle_ns | 8.09, 15.13 | 7.43, 14.19 | 7.46, 14.04 |
| power_mw | 2.24 | 2.17 | 2.68 |
| cpu_s (of which cpu_drift_s) | 319 (55) | 246 | 294 |

The search keeps range 4 at typical and fast and range 5 at slow, where range 4 runs band 8 at code 512 at only 455 MHz. The bands of the kept range alone cover 450 to 550 MHz at every corner. At these corners band 15 at code 1023 of the kept range is faster than every probe of the range search, so f_search_max_mhz equals f_max_mhz. The slope d ln f / d ln I lies within 0.9 to 1.1 only at fast, and a code step reaches 90% of its frequency step 6.5 to 8.2 ns after the step against 4 ns (both on the pending list). The latched ring stays latched through a kick alone at every corner, and the enable sequence restarts it.

### Drift at a fixed setting

The drift runs of the slice's bench at typical hold range 4, band 8 and code 512.

| Figure | typ | Limit |
|---|---|---|
| f_m40c_mhz, f_27c_mhz, f_105c_mhz | 491.5, 506.5, 499.3 |  |
| drift_m40c_pct, drift_105c_pct | −2.96, −1.41 |  |
| drift_temp_pct (row ring_drift_temp) | 2.96 | at most 6 |
| supply_slope_ppm_per_mv | −113.1 |  |
| supply_ppm_per_mv (row ring_supply) | 113.1 | at most 200 |

Both rows are met at typical, with the ring 3.0% slower at −40 °C and 1.4% slower at 105 °C than at 27 °C. With the bias block's former constant-gm reference, the bench (then with drift runs of 5 ns) gave 49.1% and +430 ppm/mV (−21.8% at −40 °C, +27.3% at 105 °C). The other corners are run by `make crossed`, not here.

### The ring's own configuration

| Figure | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| range_kept | 4 | 5 | 4 | 5 | 4 |
| band 8 at code 512 at the kept range (MHz) | 505.7 | 536.9 | 533.5 | 508.9 | 496.4 |
| range_0_mhz to range_7_mhz | 223.4 to 848.1 | 213.4 to 704.1 | 225.9 to 954.6 | 195.0 to 696.9 | 205.0 to 906.5 |
| coverage_pct (coverage_kept_pct) | 100 (100) | 100 (100) | 100 (100) | 100 (100) | 100 (100) |
| ranges_low to ranges_high | 4 to 4 | 5 to 5 | 4 to 4 | 5 to 5 | 4 to 4 |
| f_min_mhz to f_max_mhz | 360.5 to 689.0 | 387.3 to 722.1 | 382.7 to 719.7 | 362.9 to 693.9 | 355.1 to 674.3 |
| f_search_max_mhz | 689.0 | 722.1 | 719.7 | 693.9 | 758.7 |
| f_mid_mhz (loaded) | 506.3 | 537.2 | 533.9 | 509.4 | 497.3 |
| i_mid_ua | 107.2 | 125.9 | 112.1 | 130.2 | 102.3 |
| slope_min to slope_max | 0.861 to 0.867 | 0.690 to 0.724 | 0.940 to 0.946 | 0.778 to 0.801 | 0.978 to 0.999 |
| cpu_s | 153 | 171 | 253 | 143 | 206 |

The row ring_band_coverage is met at all five corners, judged on the extracted ring (signoff prints "Extracted netlists"), with the bands of the kept range alone: range 4 at typ, fast and fast_hot and range 5 at slow and slow_cold. The loaded reference run, with the eight slicers and the demux on the phases, converges at slow_cold with the slicers started from their reset state. At fast_hot the search probes range 6 on its way to range 4, and range 6 runs band 8 at code 512 at 758.7 MHz, faster than the top of the kept range (674.3 MHz), so f_search_max_mhz there is that probe. The figures at typ, slow and fast equal those of the slice's bench, whose runs at these corners are the same but for the code step, the restart and the drift.

The slice's bench took 319 CPU s at typ (55 of them in the drift runs), 246 at slow and 294 at fast, and the bench of the ring's own configuration 143 to 253 CPU s a corner. The range probes cost 28 to 48 CPU s of each. An earlier run of the slice's bench at fast on the same files, at a load of about 4 to 5, took 326 CPU s, so the fast corner has no margin against the 300 s of a corner's budget (note "Ring bench CPU time with the range search").

With mismatch, `ring_spacing` gave worst spacing errors of 7.0 to 16.1 ps over the five samples at typical (16.1 ps at sample 3) in the CI run of commit 15ba1dc, with the idac and bias of that commit, against 2.3 ps without mismatch. It was not run again for this change. The row ring_phase_spacing is therefore not met (see the note on the ring phase spacing). The schematic ring with 16 units gave 7.1 to 11.2 ps before the equalisers and 8.0 to 16.4 ps after them (CI of commit cb99f36).
