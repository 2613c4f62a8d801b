# Idac code-step glitch

The third divided idac threw about 840 LSB into iout at the step from 511 to 512 and was still several LSB away from its final current 2 ns after a step. The glitch had two causes, charge sharing between the switch nodes and the buses, and the overlap charge of the LSB switches. Both were traced and fixed, and the glitch at the mid-scale carry is now about 180 LSB with a net charge about eight times smaller. A step still does not settle to 1% within 2 ns.

## Cause

Every scratch run named here is a transient of the idac bench's code steps at typical without mismatch, on the schematic, made by hand in a folder outside the project that was not kept. The third cell was never committed, so no committed target makes these runs again.

A unit that is switched onto segbus or lsbbus brings its switch node with it, and the node shares its charge with the bus. In the third cell a dumped segment sat on vss through its NMOS switch, so at 511 to 512 the node of segment 4 rose from 0 V to segbus (0.82 V). The segment that left segbus for iout took its node down by 0.32 V into iout, and at the downward carry the same node came back up from iout. The fingers moved between iout (0.50 V) and lsbbus (0.63 V) the same way (run orig_nom).

| At the step from 511 to 512 | Third cell (run orig_nom) | Fixed cell (run final2_probe) |
|---|---|---|
| largest drop of segbus (mV) | 60 | 2.5 |
| largest drop of fgate (mV) | 25 | 0.9 |
| largest drop of lsbbus (mV) | 40 | 19 |
| iout 2 ns after the step, against the operating point at 512 (LSB) | +38 | +4 |

A bus gives back the charge only through the few µA of its own fingers or LSB units, and through the gate capacitance of the fingers each drop of segbus pulls fgate with it. Fgate hangs from the replica through the rppd chain, by estimate about 25 kΩ on some 3 pF of gates, so it recovers over tens of nanoseconds. A stiffer rppd chain leaves the replica's own impedance in place, which is why it changed nothing.

Once the buses were held (run v2a_diag), the current through the LSB switches showed +2.7 fC at 447 to 448 and −2.2 fC back. Fifteen LSB switches that turn off at once push their overlap charge into iout, and switches that turn on take it back. Decoder skew between the levels is a smaller part: the segment and finger switches of a carry overlap by about 0.1 ns (make before break), and the glitch current follows the edges but adds little net charge.

## Fix

- Segments and fingers now reach iout through common-gate PMOS stages. Segout (segment outputs, gate fgate) and finout (finger outputs, gate ogate, a third rppd 140 µm below lgate) sit within about 50 mV of segbus and lsbbus, so a unit that moves between its output and its bus carries almost no charge.
- Dumped segments and fingers go through matching stages to vss (segdump, findump), at the same levels. The segment dump switches are PMOS, because the dump now sits near segbus.
- Each stage carries 12 units (24 µA) of its own, so its level moves by only a few mV when units join or leave. With 2 µA instead (run v2a_diag) finout moved by 45 mV at 511 to 512 and iout was still 1 µA off 2 ns later. The keep currents of segout and finout come out of the offset (now 18 units), and those of the dumps add 48 µA to the supply.
- A half-width PMOS on iout, gated by the complement, sits beside each of the fifteen LSB output switches and takes the overlap charge back. Matching devices for the segment and finger switches cut the net charge at 511 to 512 from 1.3 fC to 0.2 fC in one typical mismatch sample (scratch run klu), but they added about 1 CPU s to each sweep of the bench and 14 devices to every ring and lane transient, so they were left out.
- The switches that were never on or always on and only loaded a node are gone, and LSB unit 15 drains straight into the dump.

The core has 146 MOSFETs instead of 129 and the whole cell 398 instead of 381.

## Results

Glitch (largest excursion of iout beyond the range from its value before a step to its settled value) and net charge over the first nanosecond, typical without mismatch, schematic:

| Step | Third cell, run orig_nom | Fixed cell, run final2_nom |
|---|---|---|
| 447 to 448 | 266 LSB, 3.0 fC | 93 LSB, 0.0 fC |
| 448 to 447 | 199 LSB, −1.7 fC | 91 LSB, 0.3 fC |
| 511 to 512 | 853 LSB, 8.7 fC | 185 LSB, 1.1 fC |
| 512 to 514 | 32 LSB, 0.4 fC | 22 LSB, 0.0 fC |
| 514 to 512 | 37 LSB, 0.4 fC | 17 LSB, 0.0 fC |
| 512 to 511 | 502 LSB, −3.5 fC | 128 LSB, −0.9 fC |

One LSB held for one clk125 cycle is 0.25 fC.

The idac bench now prints the glitch of each step. With the fixed cell in `cells/`, six mismatch samples at each corner (`signoff sim signoff/gauro.toml idac --corner C` on the files of commit fb121db, runs final_typ, final_slow and final_fast, schematic, run folders not kept). The CI run of commit fb121db gave the same worst DNL, −0.27 LSB at slow and +0.22 LSB at fast:

| Figure | typ | slow | fast |
|---|---|---|---|
| glitch at 447 to 448 and back (LSB) | 80 to 95 | 56 to 65 | 114 to 132 |
| glitch at 511 to 512 (LSB) | 174 to 193 | 108 to 130 | 244 to 277 |
| glitch at 512 to 511 (LSB) | 117 to 138 | 87 to 105 | 142 to 176 |
| DNL min (LSB) | −0.17 | −0.27 | −0.15 |
| DNL max (LSB) | +0.18 | +0.12 | +0.22 |
| CPU a corner (s) | 264 | 262 | 317 |

The same cell and bench took 286 and 321 CPU s at fast in runs f2_fast and final_fast2, so the fast corner is over the budget of 300 s in two of three runs. The original bench on the third cell took 268 s at typical in run orig_typ at the same load (a cell that no commit holds), and deck for deck on one fast sample the bench costs 47.0 CPU s against 43.1 s with the third cell (scratch run cmpf). The bench saves the time of the new devices by taking the headroom at the last point of the whole-cell check instead of a separate operating point, and by skipping the direct Newton attempt in that check. The third cell was not run through the bench with the glitch figure, so its figures above come from the scratch run only.

## What is left

No step settles to 1% within 2 ns at any corner. Iout is still about 4 LSB away from its final value 2 ns after the mid-scale carry at typical without mismatch. The remaining tails come from the output stages, whose levels move by a few mV with the units they carry, from the small level differences between bus, output and dump, and from the reference node iref, which the glitch kicks through the gate-drain capacitance of the units. The peak glitch at a carry, 56 to 277 LSB over the corners, lasts about 0.1 ns and follows the switching edges, so its net charge is small. At the fast corner the bench costs about 9% more than with the third cell and is over its budget of 300 CPU s at a load average of 5. Leaving out the fifteen LSB dummies would save about 2 s a sample, but the glitch charge of a finger carry would return to about 2 fC. The ring, lane and ring table have not been rerun with this cell.
