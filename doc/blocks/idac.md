# Idac

The idac sets the one current that every starving device of the ring mirrors. It is a 10-bit PMOS current-steering DAC on top of a fixed offset current, so that iout spans about ±15% around its mid-scale value and one LSB is about 300 ppm of the mid-scale current.

## Design

A PMOS diode of 25 units takes the 50 µA that the bias block sinks at iref, so one unit (1 µm by 0.5 µm) carries 2 µA. Every current of the cell is a copy of that unit or of one of two derived chains.

| Part | Source | Current | LSB |
|---|---|---|---|
| offset | 44 units at iref | 88 µA | 2816 |
| segments c9..c7 | 7 cells of 2 units, thermometer coded | 4 µA each | 128 each |
| mid bits c6..c4 | 4, 2, 1 mid units (0.5 µA) | 2, 1, 0.5 µA | 64, 32, 16 |
| fine bits c3..c0 | 8, 4, 2, 1 fine units (31.25 nA) | 250 to 31 nA | 8 to 1 |

The mid chain mirrors one segment (4 µA) through an NMOS pair into a PMOS diode of eight mid units. The fine chain mirrors one mid unit (0.5 µA) the same way into a diode of sixteen fine units. Each current cell is steered by a pair of PMOS switches either to iout or to vss, so the cells keep their current and the output moves without a glitch from a cell that restarts.

The top three bits drive seven segments through a thermometer decoder built from transistors inside the cell (NOR3, NOR2, AOI21, inverter, OAI21, NAND2 and NAND3 followed by inverters). Segment k is on when the 3-bit value of c9..c7 is at least k, so the segments alone are monotonic by construction.

With the offset of 22 segments the mid-scale code 512 gives 26 segments (104 µA). Code 0 gives 88 µA (−15.4%) and code 1023 gives 120 µA (+15.3%). One LSB is 31.25 nA, 300 ppm of the mid-scale current.

## Ports

| Port | Direction | Function |
|---|---|---|
| c0..c9 | input | DAC code, c9 is the MSB, full-swing CMOS from kit standard cells |
| iout | output | current sourced into the ring's NMOS diode at iin |
| iref | input | PMOS diode, the bias block sinks 50 µA from it |
| vdd, vss | supply | 1.2 V and ground |

## Limits of the design

The offset and the DAC share the one reference, so iout follows the bias block's current over corners and temperature. The compliance of iout is the drain headroom of a 0.5 µm PMOS at 2 µA per unit plus the drop of a steering switch, about 0.3 V below vdd. The ring's diode sits near 0.5 V at the typical corner.

The DAC is not monotonic. The mid and fine chains are copies of copies, so each carry into a segment or a mid bit adds whatever the chains' ratios give (see the note "Idac loses current at every segment boundary"). Supply current is about 190 µA at mid-scale, 0.22 to 0.25 mW including the 50 µA reference leg, against a budget of 0.6 mW.

## Testbench

The idac bench (`benches/idac_bench.py`, command bench `idac` with the idac, bias and ring cells) runs once for each corner and mismatch sample. It sweeps every code at DC with the bias block as reference and a copy of the ring's own input diode (the devices of the ring cell from iin to vss) as load, with the code bits driven through kit buffers. DNL is taken against the end-point line. The same sweep, through `sweep_currents(header, netlist, vdd, folder)` in `tools/idac_figures.py`, gives the ring table its current at every code and writes `idac_current.csv` (code, i_a). A transient then steps 447 to 448, 511 to 512 and 512 to 514 and back, each code held 6 ns, and prints for each step the time until iout stays within 1% of the step; a step still moving in the last nanosecond is printed at 6 ns. An operating point at code 1023 prints each level's headroom (|Vds| less |Vdsat|).

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| idac.dnl_min (LSB) | at least −0.5 | −66.8 to −21.3 | −51.5 to −14.6 | −86.9 to −31.0 |
| idac.dnl_max (LSB) | at most 1 | 0.90 to 4.07 | 0.69 to 3.14 | 1.22 to 4.79 |
| LSB (ppm of code 512) | about 300 | 303 to 312 | 300 to 307 | 307 to 317 |
| span at code 0 and 1023 (%) | about ±15 | −15.3 to −14.6, +15.9 to +17.0 | −15.3 to −14.6, +15.6 to +16.4 | −15.3 to −14.6, +16.3 to +17.6 |
| settle_ns | at most 2 | not settled in 5 ns | not settled in 5 ns | not settled in 5 ns |
| smallest headroom (mV) | | 349 (mid bits) | 240 (mid bits) | 456 (mid bits) |
| CPU a corner, six samples (s) | at most 300 | 233 | 184 | 221 |

The figures come from the schematic, over six mismatch samples at each corner, from `signoff sim signoff/gauro.toml idac --corner typ` (and slow, fast). Both DNL rows are missed and stand on the pending list.

## Divided design

A cell with next-unit division at three levels was designed and checked at its operating points, and is described in the note "Divided idac does not converge in a DC sweep". Its DC sweep falls back to gmin stepping at nearly every code, so it is not in the cell yet.
