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

DRC and LVS of the drawn ring, its extraction and a planted layout fault run in `signoff run signoff/ring.toml`, whose bench gives the bands of the extracted ring at the three corners (`ring_bench.py --bands`). The fault (`tests/faults/band_switch_gate.patch`) wires the band switches' gates to the band bits instead of their inverses, and LVS must catch it.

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

The sweeps run without the slicers and the demux, which cost three quarters of the CPU time. Over 20 ns at the slow corner the loads moved the frequency at band 8 by less than 50 ppm, because the first buffer inverter is the only load on a ring node. A band switch disturbs the ring for one to three nanoseconds and every segment measures a single period, so a table point carries an error of a few hundred ppm. At the typical corner band 8 at code 512 read between 423.61 and 423.80 MHz in the sweeps of different runs and 423.81 MHz over 40 ns of a run of its own.

Against a converged run (trtol 1, reltol 1e-4, 2 ps maximum step) the lane's step and tolerances read the period of ring, idac and bias 560 ppm long at the typical corner (band 8 and code 512 without loads, 423.809 against 424.048 MHz from 20 to 30 ns). Every frequency of the table and the bench is therefore about 560 ppm low, as in the lane.

## Ring bench

The ring bench (`benches/ring_bench.py`) makes the runs of steps 1 to 3 of the ring table, a code step and a restart from the latched state. Kick, enable, band and code bits reach the blocks through sg13g2_buf_1 cells. Every run but the code step holds one code, so it runs on a copy of the netlist whose idac is its steering core alone, with the gates tied to the rails of that code. The decoder would only add static devices there. The code step from 512 to 576 runs on the whole idac, because the decoder's glitches belong to its response. It starts from the reference's state at band 8 and code 512, settles for 3 ns, measures one period and steps, and runs 14 ns more.

The restart starts with p0, n0, p2 and n2 high and the other nodes low by .ic and kicks from 2 to 4 ns. The check that the kick alone leaves the ring latched runs from 4 to 10 ns, or over 2.2 periods of the ring at band 8 and code 512 if those are longer. En is then held low for 6 ns with the kick held, and the kick is released 10 ns after en rises, once the idac has recovered. The run ends 12 ns and four such periods after en rises. A full period runs from one rising edge of ph0 to the next, with every other phase rising exactly once in between and in ring order, and the restart is judged from these periods and not from a count of edges.

The bench `ring_spacing` (`benches/ring_bench.py --spacing`) runs only the loaded runs of step 1, on the whole idac, once for each mismatch sample. Its decks place the ring ahead of every other instance. The kit draws mismatch instance by instance in the order of the deck, so the ring keeps its draws whatever the other cells hold. In sample 1 at typical, a run without the idac's decoder kept every edge of the unloaded ring to 0.01 ps with the ring first, and moved ph0 by up to 51 ps with the idac ahead of the ring (runs in `/work/runs/ringbench/hand/order`).

| Figure | Meaning |
|---|---|
| coverage_pct | share of 450 to 550 MHz that some band reaches without a code step above half a band step |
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
| cpu_*_s, cpu_s | CPU time of each run and of the whole bench |

## Results

Figures of the ring bench on the extracted ring (20 and 5 starving units), with the idac, bias, slicers and demux from their schematics, in the CI run of commit 15ba1dc (`signoff run signoff/gauro.toml`, bench `ring`, one run a corner).

| Figure | typ | slow | fast |
|---|---|---|---|
| coverage_pct | 100 | 100 | 100 |
| f_min_mhz to f_max_mhz | 369.7 to 694.3 | 351.8 to 655.3 | 381.6 to 705.5 |
| f_mid_mhz (band 8, code 512, loaded) | 514.0 | 486.5 | 526.8 |
| band_step_min_pct to band_step_max_pct | 0.76 to 5.57 | 1.04 to 5.48 | 0.48 to 5.37 |
| half_band_step_pct | 1.23 | 1.34 | 1.10 |
| code_step_max_ppm (at code) | 313 (1) | 281 (1) | 350 (16) |
| slope_min to slope_max | 0.858 to 0.865 | 0.733 to 0.762 | 0.943 to 0.948 |
| step_slope | 0.849 | 0.748 | 0.931 |
| i_mid_ua | 109.1 | 110.0 | 110.6 |
| dac_span_low_pct, dac_span_high_pct | 15.1, 15.0 | 14.8, 14.8 | 15.1, 15.1 |
| spacing_error_ps (no mismatch) | 2.32 | 2.62 | 2.32 |
| step_settled_4ns_pct, step_settled_pct | 56.5, 94.9 | 51.4, 92.1 | 66.5, 96.9 |
| step_settle_ns, step_tau_ns | 6.78, 2.23 | 7.71, 2.58 | 6.06, 1.91 |
| kick_only_runs, restart_ok | 0, 1 | 0, 1 | 0, 1 |
| restart_ns, restart_settle_ns | 7.59, 14.48 | 7.77, 15.13 | 7.19, 13.82 |
| power_mw | 2.25 | 1.96 | 2.63 |
| cpu_s | 275 | 244 | 299 |

The union of the bands covers 450 to 550 MHz at every corner, and the fastest band reaches 694 MHz at typical, past the 600 MHz of the stretch row ring_600. The ring's own configuration (`signoff/ring.toml`, bench `ring --bands`) gave the same bands in the same CI run. The neighbouring bands are now unevenly spaced (0.5 to 5.6% apart against 2.1 to 3.9% on the schematic ring), which the coverage still absorbs because every gap is within the code range. The slope d ln f / d ln I is within 0.9 to 1.1 only at fast, and a code step reaches 90% of its frequency step 6.1 to 7.7 ns after the step against 4 ns. The latched ring stays latched through a kick alone at every corner, and the enable sequence restarts it.

With mismatch, `ring_spacing` gave worst spacing errors of 7.0 to 16.1 ps over the five samples at typical (16.1 ps at sample 3) in the same CI run, against 2.3 ps without mismatch. The row ring_phase_spacing is therefore not met (see the note on the ring phase spacing). The schematic ring with 16 units gave 7.1 to 11.2 ps before the equalisers and 8.0 to 16.4 ps after them (CI of commit cb99f36).
