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

rstn low clears both divider flops at once through a reset inverter, without a clock, so clk250 and clk125 are low and the logic's rx domains stay in reset until the ring runs. After release, the first rising edge of ph6 raises clk250. The data flops have no reset. Their first outputs after power-up are unknown to the logic, which ignores its first words.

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

The requirement is a sampling edge at least 150 ps after the slicer output settles at the slow corner. The fast corner and a ring at 2.4 GBd were not simulated. At 2.4 GBd the first two rows shrink by up to 125 ps.

## Power

The demux draws 0.48 mW at the typical corner with the ring at 500 MHz and PRBS7 data (0.42 mW at slow). Most of it is the eight phase inverters and their flop clock loads, which switch at the ring rate whether the flops are real or dummy.
