# Idac code-step settling, third attempt

A code step of the idac still does not settle to 1% within 2 ns, and the cell in `cells/` stays as it is. This attempt found that the idac bench could not have shown settling with any cell, because the trapezoidal rule leaves a ringing in the measured current that is far larger than the 1% band. With the transient integrated by the gear method, the frozen cell is still 5 to 9 LSB from its final current 2 ns after its worst step, depending on the corner. The rest of that error comes from the time constant of iout with the ring's diode and from the slow recovery of the bus nodes. A copy of the cell with short output and dump stages cuts the error 1 ns after a step by about three times. It leaves the error at 2 ns much the same, doubles the glitch and misses the DNL row at the slow corner, so it must not replace the cell.

## Measurement

Every run named in this note, scratch decks and bench runs alike, was made in a folder outside the project that was not kept, on the divided idac of commit fb121db (the frozen cell) or on a copy of it. The bench that made the bench runs is no longer in the project (see below), so no committed target makes these figures again.

One LSB is about 32 nA on 109 µA, so 1% of a one-LSB step is 0.32 nA, or 3 ppm of iout. The bench's transient runs at reltol 1e-5 with the default trapezoidal rule. After the glitch of a step, the current through the measuring source (vmeas) alternates from one time point to the next, and the alternation does not decay. Steps 511 to 512 and back, each held 12 ns, typical without mismatch, schematic, frozen cell:

| Integration (scratch run) | Point-to-point swing of i(vmeas) in the last 3 ns | Largest difference from gear at reltol 1e-6 in the settled last 3 ns of each hold |
|---|---|---|
| trapezoidal, reltol 1e-5 (long_nom) | 116 nA | 57 nA |
| gear, reltol 1e-5 (long_gear) | 0.25 nA | 0.084 nA |
| gear, reltol 1e-6 (long_gear6) | 0.25 nA | reference |

The node voltages are smooth in all three, so the ringing is in the capacitor currents of the integration and not in the circuit. With the trapezoidal rule the band of 0.32 nA cannot be met after a glitch of this size, so the settle figures of the earlier runs do not describe the circuit. The gear method at the bench's own reltol agrees with reltol 1e-6 to well within the band, and it costs no more time (22.9 s against 24.8 s of wall time for a scratch deck of the bench's steps at typical).

The bench runs used a copy of the idac bench of commit d19f3fc that adds `method=gear` to the options of the settling deck and changes nothing else. Commit 7ea740e made the same change in `benches/idac_bench.py`, but the bench has since been rewritten for the range trim (commits dae7f3b and 0c55c40), and these runs were not repeated from a commit. The bench takes the final value of a step as the mean over the last 0.25 ns of the hold. A step that has flattened out 1 or 2 LSB away from its operating point can therefore pass as settled, which is the likely reading of the few samples below that printed less than 2.25 ns. Those samples were not rerun against operating points, and in no scratch run without mismatch did iout stay within 1% of a step of its operating point to the end of any hold. The scratch runs take the final value from an operating point of the whole cell at each code instead (reltol 1e-7).

## Cause of what is left

Error of iout against the operating point of the new code, frozen cell, typical without mismatch, gear, schematic (scratch run base and its operating points in base_dc):

| Step | Glitch (LSB) | At 1 ns (LSB) | At 2 ns (LSB) | At 2.25 ns (LSB) |
|---|---|---|---|---|
| 447 to 448 | 90 | −11.2 | −2.7 | −1.6 |
| 448 to 447 | 91 | +19.5 | +6.3 | +4.8 |
| 511 to 512 | 184 | +43.2 | +3.6 | +0.3 |
| 512 to 514 | 21 | −2.6 | −1.5 | −1.2 |
| 514 to 512 | 17 | −0.1 | −0.3 | −0.4 |
| 512 to 511 | 126 | −37.7 | −1.7 | +1.3 |

The worst error 2 ns after a step is 6.3 LSB at typical, 9.4 LSB at slow (run baseslow) and 5.1 LSB at fast (run basefast), against the 0.01 LSB that 1% of a one-LSB step allows.

Two effects set this error.

- Whatever net charge a step leaves on iout decays with the capacitance of iout and the conductance of the ring's diode. After 448 to 447 the error falls from 19.5 to 6.3 LSB in the second nanosecond, a time constant of about 0.9 ns. Another 300 fF on iout (run diag_iout) raised the error 2 ns after 511 to 512 from 3.6 to 9.9 LSB. By estimate the drains of the output stages (48 and 16 devices 8 µm wide, xsegcas and xfincas) make up much of that capacitance. With a time constant of 0.9 ns, less than about 0.003 fC may be left 2 ns after a step, against the net charge of up to about 1 fC that the note "Idac code-step glitch" gives for the carries.
- The bus nodes recover slowly. At the end of a hold lsbbus is up to 3.6 mV below its operating point, and lsbbus recovers only through the 0.5 µA of its own LSB units, which takes several nanoseconds. With 511 to 512 and back held 12 ns each (run long_gear), iout was still 1.3 LSB away from its operating point 11 ns after the step back. Segbus ends up to 1.9 mV and the replica up to 0.2 mV away, because the gate capacitance of the cascodes and fingers on fgate hangs from the replica through the rppd chain.

These scratch runs changed one thing at a time on the frozen cell at typical without mismatch, and none of them brought the worst error 2 ns after a step below 5.8 LSB.

| Change (run) | Largest glitch (LSB) | Worst error at 2 ns (LSB) |
|---|---|---|
| none (base) | 184 | 6.3 |
| 100 pF from iref to vdd (diag_iref) | 177 | 5.8 |
| 100 pF from each of fgate, lgate and ogate to vdd (diag_gates) | 65 | 8.2 |
| wells of the LSB switches at vdd instead of lsbbus (lsbwell) | 170 | 6.2 |
| 0.4 pF accumulation capacitor from lgate to lsbbus (capl) | 184 | 6.8 |

The reference iref is therefore not the cause of the tail, and holding the bias gates cuts the glitch but not the tail.

## Cell copy

A copy of the cell, which was not committed, reduces the output capacitance that the stages put on iout.

- The segment output and dump stages (xsegcas, xsegload) are 12 devices of 8 µm by 0.13 µm instead of 48 of 8 µm by 0.5 µm. Their gate is a new tap (cgate) 29 mV below fgate, taken by splitting the rppd between fgate and lgate into 27 µm and 18 µm.
- The finger stages (xfincas, xfinload) are 4 devices of 8 µm by 0.13 µm instead of 16 of 8 µm by 0.5 µm, and the rppd above ogate is 188 µm instead of 140 µm.
- The short stages lose about 30 mV of level to drain-induced barrier lowering when they drain into vss, so both dump stages drain into a new diode of five ring-diode units (xstagesink) that sits near the voltage of iout.

The core has 147 MOSFETs and four rppd resistors, against 146 and three, and the whole cell 399 MOSFETs.

Levels at code 511, typical without mismatch (operating points in base_dc and s4_dc):

| Node (V) | frozen cell | copy |
|---|---|---|
| segbus | 0.832 | 0.833 |
| segout | 0.809 | 0.827 |
| segdump | 0.811 | 0.831 |
| lsbbus | 0.666 | 0.669 |
| finout | 0.647 | 0.661 |
| findump | 0.637 | 0.655 |

Scratch runs without mismatch, gear, schematic (runs base, baseslow, basefast, s4, s4slow, s4fast):

| Figure | typ, frozen | typ, copy | slow, frozen | slow, copy | fast, frozen | fast, copy |
|---|---|---|---|---|---|---|
| worst error 1 ns after a step (LSB) | 43 | 14 | 46 | 13 | 44 | 14 |
| worst error 2 ns after a step (LSB) | 6.3 | 3.9 | 9.4 | 8.4 | 5.1 | 4.9 |
| largest glitch (LSB) | 184 | 312 | 106 | 240 | 235 | 393 |

The short stages take the fast part of the error down, because iout carries less capacitance, but the slow tails of the buses stay and the smaller stages no longer soak up the switching edges.

## Bench runs

Six mismatch samples at each corner, schematic, from `signoff sim` with the idac bench at typ, slow and fast (`-j 1`) on two copies of `signoff/gauro.toml` that pointed at the bench copy and at either cell, runs base_typ, base_slow and base_fast (frozen cell) and s4_typ, s4_slow and s4_fast (cell copy), two at a time on the eight-core machine at a load average of 2 to 3.

| Figure | Limit | typ, frozen | typ, copy | slow, frozen | slow, copy | fast, frozen | fast, copy |
|---|---|---|---|---|---|---|---|
| DNL min (LSB) | at least −0.5 | −0.17 | −0.38 | −0.27 | −0.90, missed | −0.15 | −0.37 |
| DNL max (LSB) | at most 1 | +0.18 | +0.19 | +0.12 | +0.12 | +0.22 | +0.29 |
| settle, every step (ns) | at most 2 | 2.25 | 2.06 to 2.25 | 2.25 | 1.92 to 2.25 | 2.05 to 2.25 | 1.95 to 2.25 |
| glitch 447 to 448 (LSB) | | 87 to 96 | 129 to 150 | 58 to 65 | 88 to 102 | 118 to 132 | 179 to 206 |
| glitch 448 to 447 (LSB) | | 80 to 89 | 110 to 148 | 57 to 61 | 93 to 107 | 118 to 121 | 153 to 206 |
| glitch 511 to 512 (LSB) | | 174 to 194 | 306 to 320 | 109 to 131 | 215 to 229 | 245 to 278 | 411 to 435 |
| glitch 512 to 511 (LSB) | | 118 to 140 | 199 to 264 | 87 to 104 | 158 to 208 | 140 to 176 | 264 to 330 |
| glitch 512 to 514 (LSB) | | 21 to 23 | 42 to 50 | 13 to 16 | 27 to 31 | 27 to 30 | 65 to 79 |
| glitch 514 to 512 (LSB) | | 15 to 17 | 39 to 47 | 10 to 11 | 26 to 29 | 23 to 26 | 58 to 70 |
| smallest cascode headroom (mV) | | −13 | −24 | −46 | −69 | +19 | +7 |
| points of the sweep that started gmin stepping | | 0 to 1 | 0 to 1 | 0 to 1 | 0 to 1 | 0 to 1 | 0 to 1 |
| CPU a sample (s) | | 42 to 58 | 43 to 58 | 41 to 51 | 45 to 52 | 44 to 61 | 53 to 60 |
| CPU a corner (s) | at most 300 | 295 | 300 | 278 | 288 | 310 | 335 |

No step of the frozen cell settled at typical or slow. The two fast samples and the copy's samples below 2.25 ns settled on a plateau that the bench took as final, as described under Measurement. The copy misses the DNL row at slow in five of six samples, at code 896 (the last segment carry), where its cascodes keep only −62 to −69 mV of headroom. Without mismatch its segout sits about 2 mV above segbus at slow, against 68 mV below in the frozen cell, so the short stages would need a lower gate tap at that corner. At fast its corner costs 335 CPU s, over the budget of 300 s, and the frozen cell costs 310 s with the gear bench at this load.

## What is left

Settling within 2 ns is not met by either cell. Meeting 0.32 nA 2 ns after a step would need both a time constant of iout with the ring's diode of about 0.2 ns or less and buses that do not move by more than some tens of µV. The LSB bus runs on 0.5 µA and cannot recover a millivolt within 2 ns, so the LSB level needs more current or a different structure. The bench copy with the gear method should go into `benches/` whatever is done with the cell, because with the trapezoidal rule no cell can pass. Neither cell was run through the ring, lane or ring table benches here.
