# Idac

The idac sets the one current that every starving device of the ring mirrors. It is a 10-bit PMOS current-steering DAC on top of a fixed offset current, so that iout spans about ±15% around its mid-scale value and one LSB is about 300 ppm of the mid-scale current. The DAC divides rather than copies: each level splits the unit at the code into the units of the next level, so a carry adds whatever is left of that unit, whatever its mismatch, and no code step can be negative.

## Design

A PMOS diode of 25 units takes the 50 µA that the bias block sinks at iref, so one unit (4 µm by 0.5 µm) carries 2 µA. The units are wide to keep their vdsat small, because the three levels below must fit between vdd and iout at the slow corner. The offset and every segment are copies of that unit.

| Level | Devices | Current | LSB | Steered to |
|---|---|---|---|---|
| offset | 42 units at iref, 12 of them through segout and 12 through finout | about 94 µA | 3000 | iout |
| segments | 8 sources of 2 units, each with a cascode | 4 µA each | 128 | segout below the code, segbus at the code, segdump above |
| fingers | 8 common-gate PMOS on segbus | 0.5 µA each | 16 | finout below the code, lsbbus at the code, findump above |
| LSB units | 16 common-gate PMOS on lsbbus | 31 nA each | 1 | iout below the code, the dump otherwise (unit 15 always) |

With code = 128 s + 16 f + l, segments below s go to iout (through segout) and segment s feeds segbus. Fingers below f go to iout (through finout) and finger f feeds lsbbus, whose sixteen units send l of their shares to iout. At a carry, such as 511 to 512, segment 3 moves from segbus to iout and brings the last finger and the last LSB unit with it, so the step is one LSB plus whatever changes in the current of that one segment. The step is exact only if a unit carries the same current whichever way it is steered, and the design is built around that.

- Each segment source has a cascode (24 µm by 1 µm), so the segment gives segbus and segout the same current.
- The fingers are long (8 µm by 2 µm) in a well tied to segbus, and keep their current within about 3% whether they drain into lsbbus or finout.
- The LSB units are wide (5 µm by 0.5 µm) in a well tied to lsbbus, so they work in weak inversion with about 0.1 V across them. A unit dumped instead of steered to iout changes its current by about 1%.

The gates of the cascodes and fingers (fgate) and of the LSB units (lgate) follow iout over the corners. A replica of one unit of the ring's diode, fed by 7 units, sits near the iout voltage. A 2 µA current from an NMOS mirror through three rppd resistors puts fgate about 30 mV, lgate about 85 mV and ogate about 230 mV below the replica, so lsbbus, segbus and the segment sources sit at fixed distances above iout. LSB units dump into a second ring-diode unit kept on by 6 units, which sits within 60 mV of iout. Its voltage moves with the dumped current, so no bias is taken from it.

A unit that is switched onto segbus or lsbbus shares the charge of its switch node with that bus, and the bus gives it back only through a few µA. Segments and fingers therefore never meet iout or a dump directly. They reach iout through common-gate PMOS stages whose sources (segout, finout) sit within about 50 mV of their bus, and they are dumped to vss through matching stages (segdump, findump). Each of the four stages carries 12 units (24 µA) of its own, so its level moves by only a few mV with the units it takes, and the output stage and its dump carry equal currents so that their kicks on the shared gate cancel. The segout and finout currents are part of the offset. Each LSB output switch has a half-width PMOS beside it on iout, gated by the complement, that takes back the switch's overlap charge. The note "Idac code-step glitch" gives the cause and the figures.

Operating points at code 1023 without mismatch (schematic, runs scr/opf_typ, opf_slow and opf_fast in `/work/runs/idacsettle`) give these node voltages.

| Node (V) | typ | slow | fast |
|---|---|---|---|
| vdd | 1.20 | 1.14 | 1.26 |
| segment source | 0.953 | 0.976 | 0.916 |
| segbus | 0.832 | 0.861 | 0.785 |
| segout | 0.823 | 0.846 | 0.783 |
| lsbbus | 0.666 | 0.657 | 0.652 |
| finout | 0.647 | 0.653 | 0.622 |
| iout | 0.511 | 0.557 | 0.470 |

The decoder is made of the smallest kit standard cells. It gives the core three 3-bit thermometers (segments from c9 to c7, fingers from c6 to c4, LSB pairs from c3 to c1) with their complements, active-low selects of the segment and finger at the code, and the odd LSB steps from c0. The core (`idac_core`, 146 MOSFETs) and the decoder (`idac_decoder`, 70 kit cells with 252 MOSFETs) are subcircuits of their own in the cell file, and `idac` instantiates the core ahead of the decoder.

## Ports

| Port | Direction | Function |
|---|---|---|
| c0..c9 | input | DAC code, c9 is the MSB, full-swing CMOS from kit standard cells |
| iout | output | current sourced into the ring's NMOS diode at iin |
| iref | input | PMOS diode, the bias block sinks 50 µA from it |
| vdd, vss | supply | 1.2 V and ground |

## Limits of the design

The offset and the DAC share the one reference, so iout follows the bias block's current over corners and temperature. Code 512 gives 109.1 µA at typical without mismatch (runs scr/opn_typ and scr/opf_typ in `/work/runs/idacsettle`), 3% below the copied cell it replaced, and the span is −15.1% and +15.0% around it.

A code step does not settle to 1% within 2 ns. The glitch at the mid-scale carry peaks at 108 to 277 LSB over the corners for about 0.1 ns, and 2 ns after a carry iout can still be about 4 LSB from its final value (typical without mismatch). Segbus and fgate now move by less than 4 mV at a carry and lsbbus by about 15 to 19 mV, against 60, 25 and 40 mV in the third cell. The note "Idac code-step glitch" has the figures.

At the slow corner the cascodes and the LSB units run below the vdsat that the PSP model reports (printed headroom of about −45 mV and −10 to −57 mV), and the segment sources keep only −13 to +20 mV, because the cascode drains now sit at segout rather than iout. This is above the weak-inversion knee of these devices, and the DNL rows hold there nonetheless. Supply current is about 260 µA at mid-scale, 0.29 to 0.36 mW including the 50 µA reference leg and the 48 µA of the two dump stages, against a budget of 0.6 mW.

## Testbench

The idac bench (`benches/idac_bench.py`, command bench `idac` with the idac, bias and ring cells) runs once for each corner and mismatch sample. It sweeps every code at DC on the steering core alone, its gates driven from ideal sources that take their final rail at each code, with the bias block as reference and a copy of the ring's own input diode as load. A decoder that is half way between states in Newton's iterations never reaches the core, and the sweep starts gmin stepping at no more than a few codes. The sweep runs at reltol 1e-5, because at the default 1e-3 a point can stop on the previous code's current. DNL is taken against the end-point line. The same sweep, through `sweep_currents(header, netlist, vdd, folder)` in `tools/idac_figures.py`, gives the ring table its current at every code and writes `idac_current.csv` (code, i_a).

The whole cell is then compared with the core sweep. An operating point of the cell with its decoder at codes 0, 511, 512 and 1023, in one DC sweep at reltol 1e-6, must lie within 0.02 LSB of the sweep, and the decoder's outputs at those codes and at the end of every hold of the transient must match the core's gate pattern, or the bench fails. Every one of these points starts gmin stepping, so the check skips the direct attempt (noopiter). At the last point, code 1023, the bench prints each level's headroom (|Vds| less the PSP model's |Vdsat|). Mismatch is drawn device by device in the order of a deck, so every deck places the bias block and the ring's diode ahead of the idac and the code buffers after it, and the core then gets the same draws as in the sweep.

A transient steps 447 to 448, 511 to 512 and 512 to 514 and back, each code held 2.25 ns, and prints for each step the time until iout stays within 1% of the step. A step still moving in the last 0.25 ns is printed at 2.25 ns. For each step it also prints the glitch, the largest distance in LSB of the sweep by which iout leaves the range between its mean over the 0.25 ns before the step and its mean over the last 0.25 ns of the hold, and glitch_lsb is the largest over the steps.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| idac.dnl_min (LSB) | at least −0.5 | −0.17 to −0.08 | −0.27 to −0.08 | −0.15 to −0.10 |
| idac.dnl_max (LSB) | at most 1 | 0.14 to 0.18 | 0.07 to 0.12 | 0.18 to 0.22 |
| LSB (ppm of code 512) | about 300 | 292 to 297 | 286 to 293 | 293 to 299 |
| span at code 0 and 1023 (%) | about ±15 | −15.4 to −15.0, +14.8 to +15.2 | −15.1 to −14.7, +14.5 to +15.0 | −15.5 to −15.0, +14.9 to +15.2 |
| code 512 (µA) | | 104 to 115 | 107 to 114 | 104 to 118 |
| settle_ns | at most 2 | not settled in 2 ns | not settled in 2 ns | not settled in 2 ns |
| glitch at 447 to 448 and back (LSB) | | 80 to 95 | 56 to 65 | 114 to 132 |
| glitch at 511 to 512 (LSB) | | 174 to 193 | 108 to 130 | 244 to 277 |
| glitch at 512 to 511 (LSB) | | 117 to 138 | 87 to 105 | 142 to 176 |
| glitch at 512 to 514 and back (LSB) | | 15 to 23 | 10 to 16 | 23 to 30 |
| whole cell against the core (LSB) | at most 0.02 | 4e-6 or less | 7e-6 or less | 6e-6 or less |
| smallest headroom (mV) | | −13 (cascode) | −57 (LSB) | +19 (cascode) |
| supply power at code 512 (mW) | at most 0.6 | 0.30 to 0.33 | 0.29 to 0.31 | 0.31 to 0.36 |
| points of the sweep that started gmin stepping | | 0 to 1 | 0 to 1 | 0 to 1 |
| CPU of the sweep (s) | | 11 to 16 | 12 to 15 | 12 to 19 |
| CPU a corner, six samples (s) | at most 300 | 264 | 262 | 317 (286 and 321 in runs f2_fast and final_fast2) |

The figures come from the schematic, over six mismatch samples at each corner, from `signoff sim signoff/gauro.toml idac --corner typ` (and slow, fast) in the runs final_typ, final_slow and final_fast in `/work/runs/idacsettle`, with a load average of 4 to 5 on the eight-core machine. Runs f2_fast and final_fast2 ran the same cell and bench at fast before and after. The original bench on the third cell took 268 CPU s at typical in run orig_typ at the same load. Deck for deck, run one after the other on fast sample 1 (scratch run cmpf), the bench costs 47.0 CPU s with this cell against 43.1 s with the third cell, so the fast corner is over the budget of 300 s in two of its three runs. The gmin count includes the sweep's first point. Both DNL rows are met at the three corners, and the settling time of the plan is not.
