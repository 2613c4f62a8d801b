# demux

The demux retimes the eight slicer outputs into one ring phase, widens them 1:2 into sixteen bits at 250 MHz and divides the ring clock by 2 (clk250) and by 4 (clk125). It is built from true single-phase clocked flops of nine transistors, which sample at the rising edge of their clock and give the inverted bit. Every ring phase drives one equal inverter inside the cell (n 1.5 µm, p 3 µm, L 0.13 µm), and each inverter drives eight flop clock inputs, real or dummy.

## Ports

| Port | Direction | Function |
|---|---|---|
| d0..d3 | in | data slicer outputs, clocked by ph0, ph2, ph4, ph6 |
| e0..e3 | in | edge slicer outputs, clocked by ph1, ph3, ph5, ph7 (e_k follows d_k) |
| ph0..ph7 | in | ring phases, one inverter load each |
| rstn | in | divider reset (low = reset), asynchronous, from the reference domain |
| dq0..dq7 | out | eight successive data bits, dq0 earliest |
| eq0..eq7 | out | eq_k is the edge sample after dq_k |
| clk250, clk125 | out | ring/2 and ring/4 |
| vdd, vss | supply | |

## Retiming

Inverting a phase gives a rising edge at its complement, so the inverter of ph2 clocks the flops that sample at ph6 and the inverter of ph6 those that sample at ph2.

| Stage | Clock | Flops | Input |
|---|---|---|---|
| first half | ph6 | 4 | d0, e0, d1, e1 of the current ring period |
| align | next ph2 | 4 | the first-half flops |
| second half | next ph2 | 4 | d2, e2, d3, e3 |
| ring/2 | ph6 | 1 | its own output, reset by rstn |
| hold | clk250 rising | 8 | the eight aligned bits |
| output | clk250 falling | 16 | the held word (dq0..dq3, eq0..eq3) and the aligned bits (dq4..dq7, eq4..eq7) |
| ring/4 | clk250 rising | 1 | its own output, reset by rstn |

Each slicer output is sampled three to six phase steps after the clock edge that made it (e1 and e3 three steps, d0 and d2 six), and it holds for a whole ring period, so the sampling edge sits well inside its window. The aligned word changes just after ph2 and is held by clk250, which follows ph6 by an inverter, the ring/2 flop and two inverters, so the hold flops see close to half a ring period on each side. That margin is estimated from the stage delays and is not probed by the check. The outputs change just after the falling edge of clk250 and are read by the logic at its rising edge. The flops invert, so eight outputs have a buffer and eight an inverter as their driver, chosen by the number of flops in their path.

The dummy loads are the clock gates of a flop (1.6 µm of n and of p gate) with the data path left out. The ph2 inverter carries four data flops, the ring/2 flop and three dummies, the ph6 inverter eight data flops, and the other six phases eight dummies each.

## Reset

rstn low clears both divider flops at once through a reset inverter, without a clock, so clk250 and clk125 are low and the logic's rx domains stay in reset until the ring runs. The ring/2 flop keeps evaluating its input while its output is held low, so a release while c2 is high can turn its output on at once instead of at the next rising edge of c2 (at ph6). In the demux bench at typical, rstn crossed half the supply at 5.40 ns, 0.19 ns before c2 fell, and clk250 rose at 5.72 ns and fell at 6.77 ns (a first high phase of 1.05 ns against 2 ns), while clk125 rose at 6.20 ns with a first period of 7.0 ns. At slow the release came 0.18 ns before c2 fell and did not turn the flop on, and clk250 first rose at 6.97 ns, after the next rise of c2. Which two ring periods share a clk250 period therefore depends on where the release falls. The bench's comparison accepts either, because it takes the latency from the clk250 edge that reads the word. The logic's rx reset synchroniser is clocked by that short first high phase, and its flops were not simulated with it. The data flops have no reset. Their first outputs after power-up are unknown to the logic, which ignores its first words.

## Timing

The outputs change after the falling edge of clk250 and hold for one clk250 period, so the logic reads them at the rising edge with about 2 ns on each side. The sixteen outputs of one rising edge are eight successive data bits and their edge samples from two ring periods. The figures below come from `tools/demux_logic_check.py`, which runs the schematic demux with rx_logic in d_cosim. Its ring phases are stand-in sources with 40 ps edges through 100 Ω and 25 fF each. The stand-in slicer outputs switch 100, 175 or 250 ps after their clock edge, in turn, with 50 ps edges through 1 kΩ and 15 fF. The outputs are loaded by rx_logic_io and 15 fF of wire each. Slicer outputs count as settled at 90 % of their swing and as changing at 10 %, the flop clocks and all other signals at 50 %.

| Figure | Typical | Slow |
|---|---|---|
| Slicer output settled to its sampling edge, worst | 507 ps | 523 ps |
| Sampling edge to the next change of the slicer output, worst | 532 ps | 516 ps |
| Outputs settled before the rising edge of clk250, worst | 1862 ps | 1809 ps |
| Outputs held after the rising edge of clk250, worst | 2054 ps | 2072 ps |
| clk125 rising after clk250 rising | 352 ps | 488 ps |
| Words compared with the line, data and edge bit errors | 27, 0 and 0 | 17, 0 and 0 |

The table's columns were run with the first-cut logic. Both corners were run again with the complete rx_logic (`python3 tools/demux_logic_check.py --corner typ` and `--corner slow`, 20 December 2026). Each compared 49 words with no data, edge or checker error, gave the same timing within 1 ps and the same power, and failed no check.

The requirement is a sampling edge at least 150 ps after the slicer output settles at the slow corner. The check was not run at the fast corner, which the bench below covers, and a ring at 2.4 GBd was not simulated. At 2.4 GBd the first two rows shrink by up to 125 ps.

## Bench

The bench `demux` in `signoff/gauro.toml` (`benches/demux_bench.py`, figures from `tools/demux_figures.py`) runs the schematic demux alone for 57 ns, 28 ring periods, and compares every bit that the logic would read. It holds the row demux_bit_errors (at most 0) at typ, slow and fast, and `make crossed` runs it at the crossings.

| Input | Drive |
|---|---|
| ph0..ph7 | 500 MHz, 250 ps apart, each a smooth node waveform (tanh of a sine) with 100 ps edges (10 to 90 %) behind a kit rppd of about 200 Ω, loaded by the gates of a slicer clock input (10 µm of NMOS tail, 4 µm of precharge PMOS) and 20 fF of line |
| d0..d3, e0..e3 | a kit sg13g2_buf_1 each, whose input switches 240 ps after the phase that clocks that slicer, with 15 fF of line |
| rstn | a kit sg13g2_buf_4 with 30 fF, as the logic drives it in the lane, released at 5.3 ns, a time with no relation to the ring |
| dq0..dq7, eq0..eq7, clk250, clk125 | a kit sg13g2_buf_1 each, the logic's receiver, with 15 fF of line (20 fF on the clocks) |

The slicer outputs are timed from the slicer's decision delay at the slow corner, 334 to 342 ps from the clock edge to half swing with the input common mode at 0.75 V (see the slicer page), taken as 340 ps less about 100 ps for the buffer. The phases are slowed to 100 ps because the align flops on c6 take the first-half flops while c2 falls, and the first-half flops' output stage is dynamic from that edge on. A slow c2 fall leaves their precharge and their output pull-down on together for longer, which can pull a high output down while it is being sampled. The bench measures the edges at the demux pins and fails when any is faster than 95 ps. It places 1 TΩ from every node to ground (`rshunt`), without which no operating point was found with ss transistors at −40 °C (see the note on the demux operating point).

The data are PRBS7 (`tools/prbs.py`, from the state 0x5A), one bit a phase in phase order, so in ring period m d0 takes bit 8m, e0 bit 8m + 1 and so on to e3 with bit 8m + 7. The outputs are read where clk250 rises through half the supply, and an output between 30 and 70 % of the supply counts as a wrong bit. The word read at the rising edge of clk250 that follows ph6 of ring period m + 3 must hold bits 8m to 8m + 15 in the order dq0, eq0, dq1 and so on to eq7. The latency is fixed, so a word one ring period early or late counts as wrong. The words read at the first two rising edges of clk250 after the release are left out, as the logic's rx reset synchroniser leaves them out. The bench fails when fewer than 128 bits are compared.

| Figure | Meaning |
|---|---|
| bit_errors, bits_checked | wrong bits and bits compared |
| input_setup_ps, input_hold_ps | worst time from a slicer output settling (10 or 90 %) to the rise of the flop clock that samples it (c2 or c6 at 50 %), and from that rise to the output's next change |
| output_setup_ps, output_hold_ps | worst time from the last change of an output to a rising edge of clk250, and from that edge to the next change, at 50 % |
| align_margin_mv | worst distance from half the supply of a0..a3 (the first-half flops) within −100 to +150 ps of a rise of c6 |
| phase_edge_ps | fastest 10 to 90 % edge of a phase at the demux pins |
| decision_delay_min_ps, decision_delay_max_ps | delay from a phase to its slicer output, both at 50 % |
| clk250_mhz, clk125_mhz | divided clocks after reset |
| power_uw | mean power of the demux's own supply over the run |

The figures below come from the schematic, `signoff sim signoff/gauro.toml demux --corner typ` (and slow and fast), run on the working tree on top of commit f7a91ae with a load average of about 5 on the eight-core machine. CPU is the bench's own figure.

| Figure | typ | slow | fast |
|---|---|---|---|
| bit_errors | 0 | 0 | 0 |
| bits_checked | 192 | 176 | 192 |
| input_setup_ps, input_hold_ps | 419.5, 707.3 | 374.2, 705.4 | 452.2, 711.7 |
| output_setup_ps, output_hold_ps | 1872, 2050 | 1822, 2069 | 1901, 2043 |
| align_margin_mv | 591.3 | 561.3 | 621.2 |
| phase_edge_ps | 104.6 | 104.8 | 104.7 |
| decision delay (ps) | 323.9 to 328.3 | 358.3 to 363.3 | 300.7 to 303.2 |
| power_uw | 478 | 407 | 560 |
| cpu_s | 115 | 98 | 96 |

Every bit is right at the three corners. The first-half flops stay within 9 mV of their rail while the c6 flops sample them, so the 100 ps phase edges do not disturb the align stage there. The slow corner compares 16 bits fewer because its clk250 starts one ring period later (see Reset). At the five crossings of `make crossed` (`make -j2 crossed CROSSED="gauro.eye gauro.slicer gauro.demux"` on the same tree, schematic) every bit is right as well, with 176 or 192 bits compared, an align margin of at least 560.6 mV, input setup of at least 390 ps and 92 to 110 CPU s a crossing. Every figure of that run is in `doc/crossed.md`.

## Power

The demux draws 0.48 mW at the typical corner with the ring at 500 MHz and PRBS7 data (0.42 mW at slow). Most of it is the eight phase inverters and their flop clock loads, which switch at the ring rate whether the flops are real or dummy.
