# Slicer

The slicer is a StrongARM latch followed by an output latch. While clk is low, the internal nodes (xp, xn under the input pair, rn, rp at the cross-coupled outputs) are precharged to vdd. On the rising edge of clk the tail turns on and the input pair discharges xp and xn at rates set by inp and inn, until the cross-coupled pair regenerates and one of rn and rp falls to vss. The side that falls first decides the bit, and q = 1 when v(inp) > v(inn) at the edge.

rn and rp drive the output latch through small inverters (sn, sp). q is pulled up by a PMOS on rn and pulled down by an NMOS on sp, and qb likewise from rp and sn, so both outputs switch in one gate delay. A long, narrow cross-coupled keeper holds q and qb full swing while clk is low and both drivers are off, for the whole period.

The inverters give rn and rp the same load whatever bit the latch holds. The offset trim adds capacitance to xp or xn. Its units are minimum NMOS gates whose channels are tied to trim lines driven by inverters inside the cell, so a unit adds capacitance to its node only while its line is low. The xn bank holds the units whose bits are 0 and the xp bank those whose bits are 1, with binary weights 1 to 32, plus one fixed unit on each side so that both nodes carry 32 units at code 32. A higher code therefore loads xp more and xn less and raises the input threshold.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | in | ctle output, common mode 0.75 to 0.85 V |
| clk | in | full-swing clock, evaluates on the rising edge |
| q, qb | out | decision, full swing and held for the whole period |
| t0 to t5 | in | trim, offset binary, full-swing from standard cells |
| vdd, vss | supply | |

## Trim

| Code | Meaning |
|---|---|
| 32 (t5 = 1, others 0) | no trim |
| above 32 | threshold raised, for a slicer that reads 1 on a shorted input |
| below 32 | threshold lowered |

The step and range below come from hand runs of the slicer alone with no mismatch, input common mode 0.80 V, driven from a differential source through 300 Ω a side and clocked through sg13g2_buf_2 and sg13g2_buf_4, with the trim bits through sg13g2_buf_1. The threshold is the input at which the decision changes on a slow ramp of 40 clock periods (0.2 mV a period near code 32, 0.6 mV at the ends of the range). These runs are not part of the signoff configuration.

| Corner | Threshold at code 0 | at code 63 | Mean step | Steps 31 to 32 and 32 to 33 |
|---|---|---|---|---|
| typ | −59.4 mV | +57.4 mV | 1.85 mV | 2.0 mV, 1.8 mV |
| slow | −54.6 mV | +52.0 mV | 1.69 mV | 1.6 mV, 1.8 mV |
| fast | −64.8 mV | +62.8 mV | 2.03 mV | 2.0 mV, 2.0 mV |

The range is at least ±52 mV at every corner. The step sets a floor of 1.61 mV for a range of ±50 mV and a ceiling of 2 mV, and the trim sensitivity moves by 20% between the slow and fast corners, so the two bounds cannot both be met with margin. The unit was sized for the range, and the mean step at the fast corner is 2.03 mV, which is 0.03 mV above the 2 mV budget. The single steps measured around code 32 are within 2.0 mV at the 0.2 mV resolution of the ramp.

## Timing and power

Hand runs with inputs alternating between +10 and −10 mV every period at 500 MHz, clk from sg13g2_buf_8 with 38 ps edges (20 to 80%), and q loaded by a kit flip-flop:

| Condition | Clock edge to q or qb at half swing |
|---|---|
| slow, input common mode 0.75 V | 334 to 342 ps |
| slow, input common mode 0.85 V | 287 to 294 ps |

The budget is 450 ps at the slow corner. With a 72 ps clock edge from sg13g2_buf_4 the same case takes 341 to 349 ps. The slicer draws 57 µW at typical and 62 µW at fast when clocked at 500 MHz on the alternating input. The clock load is the 10 µm tail and four precharge PMOS of 1 µm.

In a run of the same deck at typical, with the inputs fed through 300 Ω a side and no other load, the kickback at the slicer inputs reached −39 to +14 mV in common mode and ±1.7 mV differentially, both after the decision. The kickback on the ctle output in the lane was not measured.

The decision depends slightly on the previous one. On a slow ramp the output alternates between 0 and 1 over a band of about 1 mV around the threshold before it settles, so a threshold measured from one direction can differ by about 0.5 mV from one measured from the other.

## Offset bench

The slicer row is measured by `benches/slicer_bench.py`, a command bench with rx_term, ctle, bias and all eight slicers as transistors in the mismatch run. The slicer under test is clocked by ph0 and has its own trim lines. The other seven sit on ph1 to ph7 at trim code 32, so the CTLE carries the input capacitance and the kickback of eight slicers on their own phases, as in the lane. Their trim lines come from one shared sg13g2_buf_1 for each level, their q outputs carry 17 fF (a demux flop's data input and its route) and their qb outputs 2 fF. The q and qb of the slicer under test each drive an sg13g2_inv_1 as well. The CTLE output bus carries 30 fF a side.

Each phase starts from a ring-node waveform, a smooth function of time (tanh of a sine) with 120 ps edges (10 to 90%) behind 2 kΩ, and passes through a copy of the ring's phase buffer. The bench reads the buffer's devices from phase buffer 0 of `cells/ring.sp` at every run, so it clocks the slicers through exactly the ring's inverters, and it fails when that block cannot be found. Every phase also drives a copy of the demux's clock inverter (`demux_clock` in `cells/demux.sp`) with 25 fF of flop clock pins, and 20 fF of phase line. A pulse source would set a breakpoint at each of its corners, eight to a nanosecond, so the node waveform has none.

The bench transmitter drives the pads through 50 Ω a side, without the package trace. After the far end stops, the trace's slow tail kept the CTLE input moving by several millivolts for more than 5 ns, and a sample must fit in about 40 CPU seconds. Without the trace, the pads see the whole 800 mVppd with 60 ps edges during calibration, which couples more through the open input switches than the trace would.

The bench runs one transient in one ngspice process through `tools/spice_run.py`. Its control loop stops the transient after each step, changes the sources with `alter` and resumes, so the mismatch sample and the circuit state are the same in every step.

1. With cal = 1 and the transmitter sending PRBS7, a binary search sets the trim from t5 down to t0, one decision a step.
2. cal goes to 0 and the transmitter holds a steady differential level. One clock period later the level search starts.
3. A binary search of the level (±35 mV open circuit at the transmitter, about ±17 mV at the CTLE input and output, seven decisions from level 0) finds where the decision flips with the final trim. The CTLE output and input differentials of a step are averaged over 1 ns centred where ph0 crosses half the supply (0.19 to 0.29 ns after the ring node falls, over the corners), because that is the instant the slicer samples. The flip is midway between the mean CTLE outputs of the two bracketing steps.

The residual offset is the flip less the CTLE output at zero input. The CTLE gain is the slope of a straight line through the CTLE output against its input over every level step after the first. The output at zero input is then the median, over the last four steps, of the output less the gain times the input. Those steps come last after the end of calibration and move the level least, so the CTLE has settled, while the first step can lie 0.3 mV off the line. The flip less that zero is thus the gain times the CTLE input at the flip. The values at the crossing itself are logged but not used. They ride on the slicer's own clock-edge kickback, which moves the CTLE output by 1 to 1.6 mV within 50 ps depending on the decisions held by this slicer and the others, so at fast sample 4 the last four steps read 1.8 mV apart there while their means agreed within 0.04 mV (note Slicer zero estimate). The window starts 0.69 to 0.79 ns after the level changes and ends 0.16 to 0.27 ns before q is read. The bench fails when the gain lies outside 0.5 to 3 or the last four steps spread by more than 1.5 mV. The magnitude of the residual is printed as `offset_trimmed_mv`. The bench also prints `trim_code`, `trim_at_rail` (1 when the search ends at code 0 or 63), `ctle_offset_out_mv` and `cpu_s`, and fails when ngspice fails, the run stops short, a measure fails, or the flip lies outside the level range. The figures come from the log alone (`figures` in the bench), which the unit tests read on recorded and made-up logs. `python3 benches/slicer_bench.py --again RUN --out FOLDER` runs one sample again outside signoff, from the header and cells that signoff left in its run folder RUN, with the PDK's start-up file.

With the window means, runs of `signoff sim signoff/gauro.toml slicer --corner C -j 1` on the schematic gave a figure for every sample and met the row at every corner run (run folders not kept):

| Corner | Trim codes | Residual offset | Ctle output at zero input | CPU, 16 samples |
|---|---|---|---|---|
| typ | 17 to 42 | 0.11 to 5.28 mV (sample 6) | 0.14 to 6.98 mV | 686 s |
| slow | 16 to 42 | 0.42 to 2.98 mV (sample 6) | 0.16 to 5.29 mV | 479 s |
| fast | 18 to 41 | 0.13 to 2.93 mV (sample 7) | 0.36 to 8.89 mV | 655 s |

Fast sample 4 reads 1.51 mV. The CPU times were taken at a load average of 4 to 5 on eight cores. The table that follows comes from the bench before the window means.

Runs of `signoff sim signoff/gauro.toml slicer --corner C -j 1` on the schematic, typ and fast on the files of commit fb121db and slow with `--samples 2` on those of commit d405b63, before the bench set `noopiter`, which left every typical and fast sample unchanged (run folders not kept):

| Corner | Samples | Trim codes | Residual offset | Ctle output at zero input | CPU a sample |
|---|---|---|---|---|---|
| typ | 16 | 25 to 40 | 0.58 to 2.57 mV | 0.24 to 7.77 mV | 44 to 65 s |
| slow | 2 | 31, 38 | 1.23, 2.97 mV | 0.60, 5.53 mV | 41, 43 s |
| fast | 16 | 26 to 39 | 0.42 to 3.47 mV | 0.20 to 9.98 mV | 51 to 76 s |

No trim search ended at a rail, and every sample met the row. The flip depends on the transient tolerance: at trtol 1 typical sample 1 read 1.52 mV instead of 2.33 mV at the default trtol of 7 (in a run that read the CTLE output at the ring node's edge), and at reltol 5e-4 it read 1.43 mV against 2.10 mV, so a residual carries up to about 1 mV of error from the time step. A sample whose first level step lies within about 1.5 mV of its flip can reverse that step under a small change of the time steps, and its residual then moves by more than 1 mV. The 16 samples took 829 CPU s at typical and 990 at fast, against a budget of 600 a corner, which the bench cannot meet with this load and tolerance (see Slicer bench run time). The slow corner has only been run with two samples.
