# Divided idac, third attempt

The third divided idac is in the cell. It meets both DNL rows at the three corners over six mismatch samples, its DC sweep of 1024 codes starts gmin stepping at no more than five of them, the first point included, and the bench costs about 300 CPU s a corner. A code step still does not settle within 2 ns.

## What changed

The cell is split into a steering core (`idac_core`) and a decoder (`idac_decoder`) of kit standard cells, and `idac` instantiates both with the ports of the copied cell. The bench sweeps the core alone with its gates at their final rails from ideal sources, and checks the whole cell against that sweep (see the block document "Idac", section Testbench).

Ideal gates alone did not make the sweep converge. The first core drawn for this attempt, with the finger and LSB gates on an NMOS diode at 2 µA, PMOS switches throughout and a PMOS dump switch to vss for the segments, fell back to gmin stepping at 127 codes and cost 123 CPU s at typical. Gate sources that turn the new switches on in the first half of a code step and the old ones off in the second half (make before break, two points a code) made it worse, 159 codes and 248 CPU s. In a sweep of codes 80 to 127, `itl2` of 15 or 200 still left 11 and 8 of the 48 points falling back. The fallbacks stopped once the following changes were made together, and which of them did it was not isolated.

- Dumped segments go to vss through an NMOS switch, which is fully on there. The PMOS switch left the cascode's drain 0.58 V above vss, at the edge of conduction.
- The gates of the cascodes, fingers and LSB units hang from a replica of one unit of the ring's diode through an rppd chain at 2 µA, so every bus sits at a fixed distance above iout.
- Fingers and LSB units are wider, with their switches in the well of their own bus.

With these changes the sweep starts gmin stepping at 0 to 4 codes besides its first point, and costs 11 to 22 CPU s at the bench's reltol of 1e-5.

## Faults found on the way

With an earlier sizing, the sweep at the default reltol of 1e-3 returned the previous code's current at two codes of one slow sample (DNL −1.00 at code 1010 and +0.91 at 1004), because one LSB moves iout by about 40 µV. At reltol 1e-5 both steps are normal, and at 1e-6 the DNL is the same to 1e-6 LSB.

A cascode gate taken from the dump node made every segment carry fall by 1 to 10 LSB at typical, growing with the number of segments at iout. The dump's voltage rises with the current of the dumped fingers, so all cascodes moved at each segment carry. The gate now hangs from a replica that carries a fixed current.

At the slow corner, with units of 1 µm by 0.5 µm, the segment sources ran at 0.13 V against a vdsat of 0.20 V and lost 2.9% of their current between segbus and iout (segment carries +3.7 LSB). Units of 4 µm by 0.5 µm and a cascode of 24 µm by 1 µm brought them to +0.37 LSB. Fingers of 2 µm by 0.5 µm gave finger carries of +1.26 LSB at fast, where a finger on lsbbus had 0.10 V across it. Fingers of 8 µm by 2 µm with 55 mV more between their gate and that of the LSB units brought them to +0.43 LSB.

Mismatch is drawn device by device in the order of the deck. The core in the sweep and the core in the whole cell at first drew different values, and the check found them 51 to 54 LSB apart. Every deck now places the bias block and the ring's diode ahead of the idac and the ten code buffers after it, and the idac places its core ahead of its decoder. The two then agree within 6e-6 LSB.

## Results

Six mismatch samples at each corner, schematic, `signoff sim signoff/gauro.toml idac --corner typ` (and slow, fast) with the cell then in `cells/`, runs final3_typ, final3_slow and final3_fast, at a load average of 9 to 10 on the eight-core machine. This cell was replaced before it was committed (note "Idac code-step glitch"), and every run named in this note was made in a folder outside the project that was not kept, so no committed target makes these figures again:

| Figure | typ | slow | fast |
|---|---|---|---|
| DNL min (LSB) | −0.15 | −0.27 | −0.19 |
| DNL max (LSB) | +0.34 | +0.44 | +0.55 |
| whole cell against the core (LSB) | 4e-6 or less | 4e-6 or less | 6e-6 or less |
| points of the sweep that started gmin stepping, first point included | 0 to 4 | 0 to 1 | 1 to 4 |
| CPU of the sweep (s) | 13 to 17 | 11 to 15 | 13 to 15 |
| CPU a sample (s) | 42 to 52 | 41 to 49 | 36 to 48 |
| CPU a corner (s) | 289 | 277 | 255 |

Earlier runs of the same cell with a bench that held each code 2.5 ns cost 272, 256 and 294 CPU s a corner (runs so_typ, so_slow, so_fast) and 308 s at typical under a heavier load (run final2_typ), so the budget of 300 s holds with little margin.

One sample at typical spends about 15 CPU s in the sweep, 5 s in the whole-cell check at three codes, 19 s in the settling transient and 3.5 s in the headroom point.

## Settling

No step settles to 1% within 2 ns at any corner in the final runs, and in all runs of this cell only one slow sample settled once (512 to 511 in 1.9 ns, run final2_slow). In typical sample 1 of run so_typ (the same cell, held 2.5 ns a code) the step from 511 to 512 throws a glitch of about 840 LSB (27 µA) into iout, 447 to 448 one of about 260 LSB, and 2 ns after a judged step iout is still up to 6 LSB away from the value it reaches 0.5 ns later. In a transient without mismatch (run scratch/glitch) the bias nodes fgate and lgate and the bus segbus drop by 26, 43 and 62 mV at the step from 511 to 512 and are still recovering 2.5 ns later. Cutting the impedance of the rppd chain by five made no visible difference, so the recovery is set elsewhere, and the cause was not traced further. The gate area of the eight cascodes (192 µm²) on fgate and that of the fingers on segbus are the first suspects. The cause was traced afterwards to the switch nodes that share their charge with segbus and lsbbus and to the overlap charge of the LSB switches, and the cell was changed (note "Idac code-step glitch").

## What is left

Settling within 2 ns is not met and needs its own work on the bias and bus nodes and on the decoder's timing. The follow-up in the note "Idac code-step glitch" holds the buses and cuts the glitch, and settling is still not met. The ring table uses the new core through `sweep_currents`, and neither it nor the ring and lane benches have been rerun here. The cell has 381 MOSFETs against 114 in the copied cell, 252 of them in the decoder's kit cells, which adds to the cost of every transient that holds the ring and idac; a decoder drawn from transistors would need fewer. Code 512 now gives about 111 µA at typical, against 112.5 µA for the copied cell.
