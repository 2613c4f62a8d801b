# Divided idac, second attempt

A second divided idac was drawn to find out why the divided cell of the note "Divided idac does not converge in a DC sweep" makes ngspice fall back to gmin stepping, and whether a divided cell can be swept in about the time of the copied cell. It is not in the cell. Its DC sweep still falls back to gmin stepping at a fifth to a third of the codes and costs 800 to 1083 CPU s, its finger carries are up to 2 LSB high, and no code step settles within the bench's window.

## Design

The ports, the 25-unit reference diode and the 44-unit offset are those of the copied cell. Every steered current goes through one device whose current does not depend on the way it is steered, and only the nodes below that device move.

```
vdd ── xseg k (4 µA, gate iref) ── sd ── xsegc k (gate vcs) ── sx ──┬── iout    k below the code
                                                                    ├── bus     k at the code
                                                                    └── dump    k above the code
bus ── xfin m (0.5 µA, gate vcg) ── fx ──┬── iout    m below the code
                                         ├── lbus    m at the code
                                         └── dump    m above the code
lbus ── xlsb j (31 nA, gate vcg) ── lz ──┬── iout    j below the code
                                         └── dump    otherwise, unit 15 always
dump ── two units of the ring's diode, kept on by 4 µA
```

Each segment source is cascoded at vcs, which a long PMOS diode sets so that the segment drains sit about 0.17 V below vdd, and the segment sees one drain voltage whichever of its three switches is on. The three-way steering of a segment or finger takes two PMOS stages. The first sends the current to iout or on, and the second sends it to the next bus or to the dump, so every switch node is driven at every code. Fingers and LSB units are common-gate devices at vcg, an NMOS diode at 2 µA that puts the LSB bus about 0.17 V above iout. Each LSB unit is steered by a pair of transmission gates. The top and middle thermometers are those of the copied cell (NOR3 to NAND3 and inverters) and the LSB thermometer is a 2 by 2 predecode with NOR2, AOI21 and NAND2 gates, all drawn from transistors. The cell has 372 MOSFETs against 114 in the copied cell.

## Why Newton fails

Newton does not converge at those codes even when given 2000 iterations, while gmin stepping then finds the solution, so the iterations do not merely converge slowly. The runs below fit one explanation, which was inferred from them and not watched iteration by iteration. A switch node at the drain of a common-gate device carries a fixed current and is held only by its switches. While the gate voltages are between their final states, both switches of a pair can be off for an iteration, and the linear step then throws the node far above vdd, where the kit's PSP model, which has no voltage limiting, forward biases the drain junction. The device then conducts backwards into its bus, so the excursion reaches the shared source node and every unit on it. A copied cell has the same switch nodes, but their sources sit on vdd, so an excursion stays local.

The runs below are DC sweeps at the typical corner as in the idac bench (bias block, code bits through kit buffers, the ring's diode as load), on the schematic, counting the codes at which ngspice started gmin stepping.

| Variant | Codes | Codes that fell back | CPU (s) |
|---|---|---|---|
| copied cell | 0 to 40 | 0 | 2.4 |
| LSB pair of one PMOS to iout and one NMOS to the dump on one gate | 0 to 40 | 15 | 27.6 |
| the same, LSB switch gates held | 0 to 15 | 0 | 5.8 |
| the same, only LSB unit 0 switching, its gate straight from a kit buffer | 0 to 15 | 0 | 5.5 |
| the same unit dumping to vss instead of the replica | 0 to 15 | 6 | 18.0 |
| four LSB units switching from the decoder | 0 to 15 | 1 | 9.1 |
| all sixteen LSB units sourced from vdd at a fixed gate (copies, not divided) | 0 to 15 | 1 | 9.7 |
| LSB pairs as transmission gates | 0 to 40 | 4 | 17.6 |
| transmission gates on the fingers as well | 0 to 40 | 7 | 24.9 |
| gate-switched units, gates driven between vdd and bias rails | 0 to 40 | 17 | 50.1 |
| the same, LSB gates held, LSB decoder on the rail of vcg | 0 to 15 | 12 | 20.6 |

Moving the current between iout and a replica dump at nearly the same voltage converges, and a move of about 0.2 V does not. Divided units fail far more often than the same units sourced from vdd, which points at the shared bus. Transmission gates keep a switch node driven over more gate states and cut the LSB fallbacks by about three quarters. Switching the gates of the units between vdd and a bias rail instead of steering their drains removes the switch nodes, but the gates must then be driven between vdd and a bias rail that a 2 µA diode holds. With the LSB gates held and only the decoder working on that rail, 12 of 15 codes fell back, so the logic's current in the intermediate iterations is enough to throw the rail.

Options in the sweep deck did not help. `rshunt` of 1e10 and 1e12 Ω, `abstol` 1e-10, `vntol` 1e-4 and `itl2` 2000 each left 3 to 6 of codes 0 to 15 falling back, and `itl2` 2000 tripled the cost. With the cell below, `itl2` 15 left 5 of codes 0 to 40 falling back against 6 without it. `gmin` 1e-9 and 1e-10 left every current unchanged to the printed digit, so it does not reach the OSDI models. `gminsteps` 0 or 4 made the sweep stop with a failed operating point at code 31 after more than 180 CPU s.

## Results

The whole sweep of the cell with transmission gates on the LSB pairs, DC sweep of every code as in the idac bench, schematic, without mismatch:

| Figure | typ | slow | fast |
|---|---|---|---|
| codes that fell back to gmin stepping | 361 of 1024 | 215 of 1024 | 348 of 1024 |
| CPU a sweep (s) | 1043 | 800 | 1083 |
| DNL min (LSB) | −0.82 (code 853) | −0.51 (code 774) | −0.31 (code 993) |
| DNL max (LSB) | +1.98 (code 928) | +2.12 (code 928) | +2.09 (code 992) |
| DNL at finger carries (LSB) | +1.26 to +1.98 | +1.27 to +2.12 | +1.35 to +2.09 |
| DNL at segment carries (LSB) | +0.42 to +0.51 | +0.69 to +1.14 | +0.31 to +0.37 |
| iout at codes 0, 512, 1023 (µA) | 95.5, 112.5, 129.5 | 96.3, 113.3, 130.2 | 96.6, 113.7, 130.9 |

No step is negative at any of the three corners, as the division promises, but the finger carries break the +1 LSB limit. A finger sends its current to the LSB bus with only 0.11 V across it (bus 0.79 V, LSB bus 0.68 V at typical) and to iout with 0.31 V, so it loses about a tenth of its current on the LSB bus. Narrower fingers (1 µm by 4 µm) raised the bus to 0.94 V and brought the finger carries to +0.5 LSB, but with the cascode bias then in use the cascode of the segment on the bus ran in triode, its source 0.11 V above that of the other segments at the slow corner, and the segment carries rose to +2.2 and +3.0 LSB (sweeps of codes 120 to 136 and 440 to 520, typical). The margins of the runs that came closest (0.17 V for the segment source and 0.16 V for its cascode in this cell at the slow corner, 0.24 V for a finger in the narrower variant, 0.14 V for an LSB unit) add up to 0.71 V, and at the slow corner and code 1023 only 0.58 V is left between iout and vdd. The step of −0.82 LSB at code 853 lies between steps of +0.58 and −0.12 and was not looked into.

The code steps of the idac bench's transient (447 to 448, 511 to 512, 512 to 514 and back) all miss the 1% band within 5 ns at the typical and the slow corner. At 447 to 448, where fifteen LSB units and two fingers are steered at once, iout jumps by 3.6 µA for a 31 nA step and is still 0.1 µA off 6 ns later. The cause was not traced.

One mismatch sample (seed 1) was swept at the typical and the slow corner. It fell back at 319 and 264 codes, cost 905 and 787 CPU s, and gave DNL from −0.28 to +2.02 and from −0.33 to +2.19 LSB, again with no negative step and with the finger carries above +1.3 LSB.

## What is left

Within the supply of the slow corner three cascaded levels leave too little headroom for a finger and a segment cascode to be saturated whichever way they are steered, and every divided level adds a shared bus, which the runs above point to as the path that spreads a Newton excursion. A cell that is to be swept quickly needs switch nodes that stay driven in every intermediate iteration or sources that are not shared. The copied cell stays in the cell, and the fault of the note "Idac loses current at every segment boundary" stays on the pending list.
