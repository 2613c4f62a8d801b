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

The slicer row is measured by `tools/slicer_bench.py`, a command bench with rx_term, ctle, bias and one slicer as transistors in the mismatch run. The bench transmitter of the channel bench sends PRBS7 on the victim pair and PRBS15 on both aggressor pairs through the package trace into rx_term. One slicer is clocked at 500 MHz through sg13g2_buf_8. Its q and qb each drive an sg13g2_inv_1, and the other seven slicers and the wire are estimated as 35 fF and 30 fF on each ctle output. cal and the trim bits come from sg13g2_buf_1 cells.

The bench runs one transient in one ngspice process. Its control loop stops the transient after each step, changes the sources with `alter` and resumes, so the mismatch sample and the circuit state are the same in every step.

1. With cal = 1 and the far end sending, a binary search sets the trim from t5 down to t0. Each step takes three decisions, and the bit is kept when at least two read 1.
2. cal goes to 0, the victim holds a steady differential level and the aggressors stop. After 11 ns the ctle output at zero input is read.
3. A binary search of the level (±0.2 V open circuit at the transmitter, ten steps) finds where the decision flips with the final trim. The flip is midway between the ctle output differentials at the clock edges of the two bracketing steps.

The residual offset is the flip less the ctle output at zero input, which is the ctle gain times the flip point referred to its input. Its magnitude is printed as `offset_trimmed_mv`. The bench also prints `trim_code`, `trim_at_rail` (1 when the search ends at code 0 or 63) and `ctle_offset_out_mv`, and fails when ngspice fails, a measure fails, or the flip lies outside the level range. A sample takes 35 to 45 s of CPU at typical.

Runs of `signoff sim signoff/gauro.toml slicer --corner C --samples 2` on the schematic:

| Corner | Trim codes | Residual offset | Ctle output at zero input |
|---|---|---|---|
| typ | 25, 26 | 0.46, 0.76 mV | 0.66 to 6.60 mV |
| slow | 24, 25 | 0.94, 1.70 mV | 0.03 to 5.49 mV |
| fast | 25, 26 | 0.98, 3.48 mV | 1.41 to 7.65 mV |

The row takes 16 samples at each corner, and those runs were not made here. The residual can reach one trim step plus the difference between the ctle output in calibration and in normal operation, about 1.5 mV in fast sample 1.
